signal paths through controlled sources, cascodes, lines and MOS stages
.subckt pair inp inn outp outn tail gnd
xqp outn inp tail gnd npn13G2 Nx=1
xqn outp inn tail gnd npn13G2 Nx=1
.ends pair

.subckt cascoded inp inn outp outn tail cascode vdd gnd
xpair inp inn lowp lown tail gnd pair
xqcascodep outp cascode lown gnd npn13G2 Nx=1
xqcascoden outn cascode lowp gnd npn13G2 Nx=1
rloadp vdd outp 400
rloadn vdd outn 400
.ends cascoded

.subckt probe in vdd gnd
xq vdd in out gnd npn13G2 Nx=1
rpull out gnd 5k
.ends probe

vvdd vdd 0 2.5
vblock vdd inner 0
vcascode cascode 0 1.7
vlevel level 0 pwl(0 2.2 1n 2.3)
edatap dp level data 0 0.15
edatan dn level data 0 -0.15
vdata data 0 pulse(-1 1 0 10p 10p 90p 200p)
itail tail 0 1m

xstage dp dn op on tail cascode vdd 0 cascoded
xout op vdd 0 probe
xcascode cascode vdd 0 probe
xinner inner vdd 0 probe

xmn inverted dp 0 0 sg13_lv_nmos w=1u l=0.13u
xmp inverted dp inner inner sg13_lv_pmos w=2u l=0.13u
xcmos inverted vdd 0 probe

tline op 0 far 0 z0=50 td=1n
xline far vdd 0 probe
vsense on sensed 0
xsensed sensed vdd 0 probe

vcontrol control 0 2.5
xmswitch switched control op 0 sg13_hv_nmos w=2u l=0.45u
xswitched switched vdd 0 probe
xmfollow 0 switched followed followed sg13_hv_pmos w=10u l=0.4u
ifollow vdd followed 20u
xfollowed followed vdd 0 probe
xmpull pulled dp vdd vdd sg13_hv_pmos w=2u l=0.45u
rpulled pulled 0 10k
xpulled pulled vdd 0 probe
.end

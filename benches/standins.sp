* behavioural stand-ins with the blocks' ports, used only to close the lane harness
* before a block's transistors exist; never a cell and never behind a row

.subckt sb_latch d en q gnd th=0.3 off=0
bq gnd q i = 2m*0.5*(1+tanh((v(en,gnd)-th)/0.02))*(tanh((v(d,gnd)+off)/0.02)-v(q,gnd))
cq q gnd 1f
rq q gnd 1g
.ends sb_latch

.subckt sb_cmlout s outp outn vdd gnd
bp xp gnd v = v(vdd,gnd)-0.15+0.15*v(s,gnd)
bn xn gnd v = v(vdd,gnd)-0.15-0.15*v(s,gnd)
rp xp outp 100
rn xn outn 100
cp outp gnd 100f
cn outn gnd 100f
.ends sb_cmlout

.subckt sb_cmosout s out vddl gnd
bo x gnd v = v(vddl,gnd)*0.5*(1+v(s,gnd))
ro x out 200
co out gnd 100f
.ends sb_cmosout

.subckt sb_delay s d gnd
rd s d 1k
cd d gnd 20f
.ends sb_delay

.subckt tspc_mux2 a b clk y vddl gnd
ba an gnd v = tanh((v(a,gnd)-v(vddl,gnd)/2)/0.05)
bb bn gnd v = tanh((v(b,gnd)-v(vddl,gnd)/2)/0.05)
bc ck gnd v = tanh((v(clk,gnd)-v(vddl,gnd)/2)/0.05)
bcb ckb gnd v = -v(ck,gnd)
xma an ckb am gnd sb_latch
xsa am ck as gnd sb_latch
xmb bn ckb bm gnd sb_latch
xsb bm ck bs gnd sb_latch
xlb bs ckb bl gnd sb_latch
bs s gnd v = 0.5*(1+v(ck,gnd))*v(bl,gnd)+0.5*(1-v(ck,gnd))*v(as,gnd)
xd s sd gnd sb_delay
xo sd y vddl gnd sb_cmosout
.ends tspc_mux2

.subckt tspc_divider clk q qb vddl gnd
bc ck gnd v = tanh((v(clk,gnd)-v(vddl,gnd)/2)/0.05)
bcb ckb gnd v = -v(ck,gnd)
bi ns gnd v = -v(s,gnd)
xm ns ckb m gnd sb_latch off=0.3
xs m ck s gnd sb_latch
bn nsd gnd v = -v(sd,gnd)
xd s sd gnd sb_delay
xq sd q vddl gnd sb_cmosout
xqb nsd qb vddl gnd sb_cmosout
.ends tspc_divider

.subckt cml_to_cmos inp inn out vdd vddl gnd
bs s gnd v = tanh((v(inp,gnd)-v(inn,gnd))/0.05)
xd s sd gnd sb_delay
xd2 sd sd2 gnd sb_delay
xo sd2 out vddl gnd sb_cmosout
.ends cml_to_cmos

.subckt cmos_to_cml d outp outn bias vdd vddl gnd
bs s gnd v = tanh((v(d,gnd)-v(vddl,gnd)/2)/0.1)
xd s sd gnd sb_delay
xo sd outp outn vdd gnd sb_cmlout
.ends cmos_to_cml

.subckt cml_mux2 ap an bp bn ckp ckn outp outn bias vdd gnd
ba a gnd v = tanh((v(ap,gnd)-v(an,gnd))/0.05)
bb b gnd v = tanh((v(bp,gnd)-v(bn,gnd))/0.05)
bc ck gnd v = tanh((v(ckp,gnd)-v(ckn,gnd))/0.05)
bcb ckb gnd v = -v(ck,gnd)
xma a ck am gnd sb_latch
xsa am ckb as gnd sb_latch
xmb b ck bm gnd sb_latch
xsb bm ckb bs gnd sb_latch
xlb bs ck bl gnd sb_latch
bs s gnd v = 0.5*(1+v(ck,gnd))*v(as,gnd)+0.5*(1-v(ck,gnd))*v(bl,gnd)
xo s outp outn vdd gnd sb_cmlout
.ends cml_mux2

.subckt cml_dff dp dn ckp ckn qp qn bias vdd gnd
bd d gnd v = tanh((v(dp,gnd)-v(dn,gnd))/0.05)
bc ck gnd v = tanh((v(ckp,gnd)-v(ckn,gnd))/0.05)
bcb ckb gnd v = -v(ck,gnd)
xm d ckb m gnd sb_latch
xs m ck s gnd sb_latch
xo s qp qn vdd gnd sb_cmlout
.ends cml_dff

.subckt cml_mux4 d0p d0n d1p d1n d2p d2n d3p d3n ckip ckin ckqp ckqn outp outn bias vdd gnd
bi si gnd v = tanh((v(ckip,gnd)-v(ckin,gnd))/0.05)
bq sq gnd v = tanh((v(ckqp,gnd)-v(ckqn,gnd))/0.05)
bs s gnd v = 0.25*((1+v(si,gnd))*(1-v(sq,gnd))*tanh((v(d0p,gnd)-v(d0n,gnd))/0.05)
+ + (1+v(si,gnd))*(1+v(sq,gnd))*tanh((v(d1p,gnd)-v(d1n,gnd))/0.05)
+ + (1-v(si,gnd))*(1+v(sq,gnd))*tanh((v(d2p,gnd)-v(d2n,gnd))/0.05)
+ + (1-v(si,gnd))*(1-v(sq,gnd))*tanh((v(d3p,gnd)-v(d3n,gnd))/0.05))
xo s outp outn vdd gnd sb_cmlout
.ends cml_mux4

.subckt clock_buffer ckip ckin ckqp ckqn oip oin oqp oqn bias vdd gnd
rip vdd ckip 50
rin vdd ckin 50
rqp vdd ckqp 50
rqn vdd ckqn 50
bi si gnd v = tanh((v(ckip,gnd)-v(ckin,gnd))/0.05)
bq sq gnd v = tanh((v(ckqp,gnd)-v(ckqn,gnd))/0.05)
xoi si oip oin vdd gnd sb_cmlout
xoq sq oqp oqn vdd gnd sb_cmlout
.ends clock_buffer

.subckt cml_divider ckp ckn oip oin oqp oqn bias vdd gnd
bc ck gnd v = tanh((v(ckp,gnd)-v(ckn,gnd))/0.05)
bcb ckb gnd v = -v(ck,gnd)
bn nb gnd v = -v(b,gnd)
xa nb ck a gnd sb_latch off=0.3
xb a ckb b gnd sb_latch
xoi a oip oin vdd gnd sb_cmlout
xoq b oqp oqn vdd gnd sb_cmlout
.ends cml_divider

.subckt predriver inp inn outp outn bias vdd gnd
bp xp gnd v = v(inp,gnd)-0.9
bn xn gnd v = v(inn,gnd)-0.9
rp xp outp 10
rn xn outn 10
cp outp gnd 300f
cn outn gnd 300f
.ends predriver

.subckt output_stage prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn vdd gnd
vspre ibpre xpre 0
rpre xpre gnd 5k
vsmain ibmain xmain 0
rmain xmain gnd 5k
vspost ibpost xpost 0
rpost xpost gnd 5k
vssink xsink ibsink 0
rsink vdd xsink 5k
rtp vdd padp 46
rtn vdd padn 46
cpp padp gnd 100f
cpn padn gnd 100f
bxpre xp gnd v = tanh((v(prep,gnd)-v(pren,gnd))/0.05)
bxmain xm gnd v = tanh((v(mainp,gnd)-v(mainn,gnd))/0.05)
bxpost xq gnd v = tanh((v(postp,gnd)-v(postn,gnd))/0.05)
bip padp gnd i = 100*(i(vspre)*(1+v(xp,gnd))/2+i(vsmain)*(1-v(xm,gnd))/2+i(vspost)*(1+v(xq,gnd))/2+i(vssink))
bin padn gnd i = 100*(i(vspre)*(1-v(xp,gnd))/2+i(vsmain)*(1+v(xm,gnd))/2+i(vspost)*(1-v(xq,gnd))/2+i(vssink))
.ends output_stage

.subckt current_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 iref out vdd vddl gnd
vsref iref xref 0
rref xref gnd 5k
bn n gnd v = (v(code0,gnd)>v(vddl,gnd)/2)+2*(v(code1,gnd)>v(vddl,gnd)/2)+4*(v(code2,gnd)>v(vddl,gnd)/2)
+ +8*(v(code3,gnd)>v(vddl,gnd)/2)+16*(v(code4,gnd)>v(vddl,gnd)/2)+32*(v(code5,gnd)>v(vddl,gnd)/2)
+ +64*(v(code6,gnd)>v(vddl,gnd)/2)+128*(v(code7,gnd)>v(vddl,gnd)/2)+256*(v(code8,gnd)>v(vddl,gnd)/2)
+ +512*(v(code9,gnd)>v(vddl,gnd)/2)
bo out gnd i = v(n,gnd)/1024*8*i(vsref)
.ends current_dac

.subckt tap_bias in pre0 pre1 pre2 post0 post1 post2 post3 outpre outmain outpost vdd vddl gnd
vsin xin in 0
rin vdd xin 5k
bpre npre gnd v = (v(pre0,gnd)>v(vddl,gnd)/2)+2*(v(pre1,gnd)>v(vddl,gnd)/2)+4*(v(pre2,gnd)>v(vddl,gnd)/2)
bpost npost gnd v = (v(post0,gnd)>v(vddl,gnd)/2)+2*(v(post1,gnd)>v(vddl,gnd)/2)+4*(v(post2,gnd)>v(vddl,gnd)/2)
+ +8*(v(post3,gnd)>v(vddl,gnd)/2)
bopre vdd outpre i = v(npre,gnd)/32*i(vsin)
bomain vdd outmain i = (32-v(npre,gnd)-v(npost,gnd))/32*i(vsin)
bopost vdd outpost i = v(npost,gnd)/32*i(vsin)
.ends tap_bias

.subckt bias iref on tail idacm idacb vdd gnd
vsref iref xref 0
rref xref gnd 5k
bt xt gnd v = 0.55
rt xt tail 1k
bm vdd idacm i = 0.3*i(vsref)
bb vdd idacb i = 0.1*i(vsref)
.ends bias

.subckt bandgap vbg vdd gnd
bv x gnd v = 1.2
rv x vbg 1k
.ends bandgap

.subckt reference vbg vsense vcm thrcm thrpk bleed vdd gnd
bcm xcm gnd v = v(vsense,gnd)-0.5-0.85
rcm xcm thrcm 1k
bpk xpk gnd v = v(vcm,gnd)+0.2
rpk xpk thrpk 1k
bb xb gnd v = 0.9
rb xb bleed 1k
.ends reference

.subckt peak_detector pad out bleed vdd gnd
bf gnd out i = 10m*max(v(pad,gnd)-0.85-v(out,gnd),0)
ib out gnd 5u
ch out gnd 2p
rh out gnd 10meg
.ends peak_detector

.subckt cm_detector padp padn out bleed vdd gnd
bm x gnd v = (v(padp,gnd)+v(padn,gnd))/2-0.85
rm x out 10k
cm out gnd 1p
.ends cm_detector

.subckt sense_select peakp peakn cm thrpk thrcm sel0 sel1 swap inp inn vdd vddl gnd
bs0 s0 gnd v = v(sel0,gnd)>v(vddl,gnd)/2
bs1 s1 gnd v = v(sel1,gnd)>v(vddl,gnd)/2
bsw sw gnd v = v(swap,gnd)>v(vddl,gnd)/2
bx x gnd v = v(s1,gnd) > 0.5 ? v(cm,gnd) : (v(s0,gnd) > 0.5 ? v(peakn,gnd) : v(peakp,gnd))
by y gnd v = v(s1,gnd) > 0.5 ? v(thrcm,gnd) : v(thrpk,gnd)
bp xp gnd v = 0.5*(v(sw,gnd) > 0.5 ? v(y,gnd) : v(x,gnd))
bn xn gnd v = 0.5*(v(sw,gnd) > 0.5 ? v(x,gnd) : v(y,gnd))
rp xp inp 1k
rn xn inn 1k
cp inp gnd 10f
cn inn gnd 10f
.ends sense_select

.subckt comparator inp inn clk out vddl gnd
bd d gnd v = tanh((v(inp,gnd)-v(inn,gnd))/0.01)
bc ck gnd v = tanh((v(clk,gnd)-v(vddl,gnd)/2)/0.05)
bcb ckb gnd v = -v(ck,gnd)
xm d ckb m gnd sb_latch
xs m ck s gnd sb_latch
xo s out vddl gnd sb_cmosout
.ends comparator

.subckt channel inp inn outp outn gnd
rsp inp xp 12
csp xp gnd 0.4p
rsn inn xn 12
csn xn gnd 0.4p
tp xp gnd yp gnd z0=50 td=2.4n
tn xn gnd yn gnd z0=50 td=2.4n
rop yp outp 12
ron yn outn 12
.ends channel

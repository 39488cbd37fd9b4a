cml chain with a mirrored tail and a beta helper
.subckt stage inp inn outp outn line vdd gnd
xrloadp vdd outp gnd rppd w=2u l=3.6u
xrloadn vdd outn gnd rppd w=2u l=3.6u
xqp outn inp emitter gnd npn13G2 Nx=1
xqn outp inn emitter gnd npn13G2 Nx=1
xqtail emitter line degen gnd npn13G2 Nx=2
xrdegen degen gnd gnd rppd w=1u l=1u
.ends stage

.subckt follower in out vdd gnd
xqf vdd in out gnd npn13G2 Nx=1
xrpull out gnd gnd rppd w=1u l=20u
.ends follower

.subckt mirror in line vdd gnd
xqreference in line degen gnd npn13G2 Nx=1
xrdegen degen gnd gnd rppd w=1u l=1u
xqhelper vdd in line gnd npn13G2 Nx=1
xrhelper line gnd gnd rppd w=1u l=19u
.ends mirror

.subckt midpoint a b out vdd gnd
xra a mid gnd rhigh w=1u l=15u
xrb b mid gnd rhigh w=1u l=15u
xqf vdd mid out gnd npn13G2 Nx=1
xrpull out gnd gnd rppd w=1u l=20u
.ends midpoint

vvdd vdd 0 2.5
ireference vdd reference 100u
xbias reference line vdd 0 mirror

vdatap sourcep 0 pulse(2.2 2.5 0 10p 10p 90p 200p)
vdatan sourcen 0 pulse(2.5 2.2 0 10p 10p 90p 200p)
rdatap sourcep dp 100
rdatan sourcen dn 100

xfirst dp dn ap an line vdd 0 stage
xfollowp ap fp vdd 0 follower
xfollown an fn vdd 0 follower
xsecond fp fn bp bn line vdd 0 stage
xcommon bp bn common vdd 0 midpoint

rnear sourcep near 900
xnear near nearout vdd 0 follower
rfar1 sourcep far 600
rfar2 far farther 500
xfar farther farout vdd 0 follower
.end

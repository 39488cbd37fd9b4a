cmos_to_cml unit bench

* supplies and bias
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vdrive vdrive 0 {vddl}
vload vload 0 {vdd}
ibias vload bias 100u
xbias bias bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vhalf half 0 {vddl/2}

* 1.25 Gb/s source, 50 ps edges through 100 ohm
* the driver inverts it, so d carries 0101100111000111111100000001011001
vsrc src 0 pwl(0p {vddl} 1775p {vddl} 1825p 0 2575p 0 2625p {vddl} 3375p {vddl} 3425p 0 4975p 0
+ 5025p {vddl} 6575p {vddl} 6625p 0 8975p 0 9025p {vddl} 11375p {vddl} 11425p 0 16975p 0
+ 17025p {vddl} 22575p {vddl} 22625p 0 23375p 0 23425p {vddl} 24175p {vddl} 24225p 0 25775p 0
+ 25825p {vddl} 27375p {vddl} 27425p 0)
rsrc src gate 100

* tspc output stage
xdrivep d gate vdrive vdrive sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdriven d gate 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
cwired d 0 5f $ estimate, route from the tspc rank

xdut d outp outn bias vdd vddl 0 cmos_to_cml

* cml_mux2 data input
* the upper pair of a latch with its clock transistor held on, the heavier of its two loads
xqlatchp latchp outp common 0 npn13G2 Nx=2
xqlatchn latchn outn common 0 npn13G2 Nx=2
xrlatchp vload latchp 0 rppd w=2u l=7.69u
xrlatchn vload latchn 0 rppd w=2u l=7.69u
xqclock common clock sink 0 npn13G2 Nx=2
vclock clock 0 {vdd-0.9}
xmsink sink bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwireo1 outp 0 10f $ estimate, route to the mux input
cwireo2 outn 0 10f $ estimate, route to the mux input

.control
* the step limit stays at 1 ps, since with 2 ps the final step has collapsed on an hbt
* self-heating node and ended the run in a timestep error
tran 1p 28.8n 0 1p
let th = v(half)[0]
let vo = v(outp) - v(outn)

* input edges
let lo = 0.1*2*th
let hi = 0.9*2*th
meas tran tin_rise trig v(d) val=$&lo rise=1 targ v(d) val=$&hi rise=1
meas tran tin_fall trig v(d) val=$&hi fall=1 targ v(d) val=$&lo fall=1
let input_rise = tin_rise*1e12
let input_fall = tin_fall*1e12

* delay from d at vddl/2 to the output crossing, every edge
let rises = 7
let falls = 6
let delays_rise = vector(rises)
let delays_fall = vector(falls)
let k = 1
while k <= rises
  meas tran tdelay trig v(d) val=$&th rise=$&k targ vo val=0 rise=$&k
  let delays_rise[k-1] = tdelay
  let k = k + 1
end
let k = 1
while k <= falls
  meas tran tdelay trig v(d) val=$&th fall=$&k targ vo val=0 fall=$&k
  let delays_fall[k-1] = tdelay
  let k = k + 1
end
let delay_rise = mean(delays_rise)*1e12
let delay_fall = mean(delays_fall)*1e12
let dcd = delay_rise - delay_fall
let spread = vector(2)
let spread[0] = vecmax(delays_rise) - vecmin(delays_rise)
let spread[1] = vecmax(delays_fall) - vecmin(delays_fall)
let pattern_spread = vecmax(spread)*1e12

* levels in long runs
meas tran outp_high avg v(outp) from=14n to=16.5n
meas tran outp_low avg v(outp) from=19.5n to=22n
meas tran outn_high avg v(outn) from=19.5n to=22n
meas tran outn_low avg v(outn) from=14n to=16.5n
meas tran tail_one avg v(xdut.tail) from=14n to=16.5n
meas tran tail_zero avg v(xdut.tail) from=19.5n to=22n
let swing = (outp_high - outp_low)*1e3
let swing_n = (outn_high - outn_low)*1e3
let high_drop = (v(vdd)[0] - outp_high)*1e3
let low_drop = (v(vdd)[0] - outp_low)*1e3
let tails = vector(2)
let tails[0] = tail_one
let tails[1] = tail_zero
let tail_level = vecmin(tails)

* supply currents over whole bits
meas tran ivdd avg i(vvdd) from=1n to=28.2n
meas tran ivddl avg i(vvddl) from=1n to=28.2n
let vdd_current = -ivdd*1e3
let vddl_current = -ivddl*1e6

* largest voltage across any two terminals of the block's lv devices
let peaks = vector(18)
let peaks[0] = vecmax(abs(v(xdut.db) - v(d)))
let peaks[1] = vecmax(abs(v(vddl) - v(xdut.db)))
let peaks[2] = vecmax(abs(v(vddl) - v(d)))
let peaks[3] = vecmax(abs(v(xdut.db)))
let peaks[4] = vecmax(abs(v(d)))
let peaks[5] = vecmax(abs(v(xdut.emittern) - v(d)))
let peaks[6] = vecmax(abs(v(xdut.emittern) - v(xdut.tail)))
let peaks[7] = vecmax(abs(v(xdut.emittern)))
let peaks[8] = vecmax(abs(v(d) - v(xdut.tail)))
let peaks[9] = vecmax(abs(v(xdut.tail)))
let peaks[10] = vecmax(abs(v(xdut.emitterp) - v(xdut.db)))
let peaks[11] = vecmax(abs(v(xdut.emitterp) - v(xdut.tail)))
let peaks[12] = vecmax(abs(v(xdut.emitterp)))
let peaks[13] = vecmax(abs(v(xdut.db) - v(xdut.tail)))
let peaks[14] = vecmax(abs(v(xdut.tail) - v(bias)))
let peaks[15] = vecmax(abs(v(bias)))
let peaks[16] = vecmax(abs(v(xdut.db) - v(xdut.dslow)))
let peaks[17] = vecmax(abs(v(vddl) - v(xdut.dslow)))
let lv_peak = vecmax(peaks)

* cascode vce
let vce = vector(4)
let vce[0] = vecmax(v(outp) - v(xdut.emitterp))
let vce[1] = vecmax(v(outn) - v(xdut.emittern))
let vce[2] = -vecmin(v(outp) - v(xdut.emitterp))
let vce[3] = -vecmin(v(outn) - v(xdut.emittern))
let vce_max = vecmax(vce[0,1])
let vce_min = -vecmax(vce[2,3])

print input_rise input_fall delay_rise delay_fall dcd pattern_spread
print swing swing_n high_drop low_drop tail_level vdd_current vddl_current lv_peak vce_max vce_min
.endc

cml_mux2 unit bench
.param tfirst=1.3125n lag=-400p

* supplies, load and bias reference on their own source so vvdd reads the cell alone
vvdd vdd 0 {vdd}
vload vddload 0 {vdd}

* bias, one unit sink fed 100 uA
ibias vddload bias 100u
xmbias bias bias 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clock, 1.25 GHz with 25 ps edges from 500 ohm, falling crossings at 0.5125 ns + k 0.8 ns
vckc ckc 0 {vdd-0.15}
vckp cks ckc pulse(-0.15 0.15 100p 25p 25p 375p 800p)
vckn ckr ckc pulse(0.15 -0.15 100p 25p 25p 375p 800p)
rckp cks ckp 500
rckn ckr ckn 500

* data, 1.25 Gb/s with 75 ps edges from 500 ohm
* bit k starts at lag from its sampling edge, the falling crossing at tfirst + k 0.8 ns
vdc dc 0 {vdd-0.15}
vad ads dc pwl(
+ 0p 0.15 1562.5p 0.15 1637.5p -0.15 2362.5p -0.15 2437.5p 0.15 5562.5p 0.15
+ 5637.5p -0.15 6362.5p -0.15 6437.5p 0.15 7962.5p 0.15 8037.5p -0.15 10362.5p -0.15
+ 10437.5p 0.15 11962.5p 0.15 12037.5p -0.15 12762.5p -0.15 12837.5p 0.15 13562.5p 0.15
+ 13637.5p -0.15 15162.5p -0.15 15237.5p 0.15 15962.5p 0.15 16037.5p -0.15 16762.5p -0.15
+ 16837.5p 0.15 19162.5p 0.15 19237.5p -0.15 19962.5p -0.15 20037.5p 0.15 22362.5p 0.15
+ 22437.5p -0.15 23962.5p -0.15 24037.5p 0.15 25562.5p 0.15 25637.5p -0.15
+ ) td={tfirst+lag}
vbd bds dc pwl(
+ 0p -0.15 762.5p -0.15 837.5p 0.15 2362.5p 0.15 2437.5p -0.15 3162.5p -0.15
+ 3237.5p 0.15 3962.5p 0.15 4037.5p -0.15 4762.5p -0.15 4837.5p 0.15 6362.5p 0.15
+ 6437.5p -0.15 7162.5p -0.15 7237.5p 0.15 10362.5p 0.15 10437.5p -0.15 11162.5p -0.15
+ 11237.5p 0.15 12762.5p 0.15 12837.5p -0.15 15162.5p -0.15 15237.5p 0.15 16762.5p 0.15
+ 16837.5p -0.15 17562.5p -0.15 17637.5p 0.15 18362.5p 0.15 18437.5p -0.15 19962.5p -0.15
+ 20037.5p 0.15 20762.5p 0.15 20837.5p -0.15 21562.5p -0.15 21637.5p 0.15 23962.5p 0.15
+ 24037.5p -0.15 24762.5p -0.15 24837.5p 0.15
+ ) td={tfirst+lag}
ead adn dc ads dc -1
ebd bdn dc bds dc -1
rap ads ap 500
ran adn an 500
rbp bds bp 500
rbn bdn bn 500

xdut ap an bp bn ckp ckn outp outn bias vdd 0 cml_mux2

* retimer data input stand-in, one npn pair at 0.3 mA
xlp lon outp le 0 npn13G2 Nx=1
xln lop outn le 0 npn13G2 Nx=1
xrlp vddload lop 0 rppd w=1u l=3.6u
xrln vddload lon 0 rppd w=1u l=3.6u
xrle le 0 0 rppd w=1u l=21u

.control
compose pa values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0
compose pb values 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1
save v(outp) v(outn) v(ckp) v(ckn) v(vdd) i(vvdd)
+ v(xdut.ckfp) v(xdut.ckfn) v(xdut.xa) v(xdut.xb) v(xdut.xea) v(xdut.xeb) v(xdut.xs)
+ v(xdut.map) v(xdut.man) v(xdut.mat) v(xdut.mah) v(xdut.mae5) v(xdut.mae6) v(xdut.mas)
+ v(xdut.sap) v(xdut.san) v(xdut.sat) v(xdut.sah) v(xdut.sae5) v(xdut.sae6) v(xdut.sas)
+ v(xdut.mbp) v(xdut.mbn) v(xdut.mbt) v(xdut.mbh) v(xdut.mbe5) v(xdut.mbe6) v(xdut.mbs)
+ v(xdut.sbp) v(xdut.sbn) v(xdut.sbt) v(xdut.sbh) v(xdut.sbe5) v(xdut.sbe6) v(xdut.sbs)
+ v(xdut.dbp) v(xdut.dbn) v(xdut.dbt) v(xdut.dbh) v(xdut.dbe5) v(xdut.dbe6) v(xdut.dbs)
* first sampling edge, as on the .param line
let tfirst = 1.3125n
let ui = 400p

* main run, data changing midway between sampling edges
tran 0.5p 27.4n 0 1p

* headroom over the whole run, npn Vce and unit sink drains
let vce_lo = 9
let vce_hi = 0
let sink_lo = 9
let sink_hi = 0
foreach s ma sa mb sb db
  let cmin = (v(xdut.{$s}p) + v(xdut.{$s}n) - abs(v(xdut.{$s}p) - v(xdut.{$s}n)))/2
  let cmax = (v(xdut.{$s}p) + v(xdut.{$s}n) + abs(v(xdut.{$s}p) - v(xdut.{$s}n)))/2
  let emin = (v(xdut.{$s}t) + v(xdut.{$s}h) - abs(v(xdut.{$s}t) - v(xdut.{$s}h)))/2
  let emax = (v(xdut.{$s}t) + v(xdut.{$s}h) + abs(v(xdut.{$s}t) - v(xdut.{$s}h)))/2
  let lo = vecmin(cmin - emax)
  let vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
  let lo = vecmin(v(xdut.{$s}t) - v(xdut.{$s}e5))
  let vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
  let lo = vecmin(v(xdut.{$s}h) - v(xdut.{$s}e6))
  let vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
  let hi = vecmax(cmax - emin)
  let vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
  let hi = vecmax(v(xdut.{$s}t) - v(xdut.{$s}e5))
  let vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
  let hi = vecmax(v(xdut.{$s}h) - v(xdut.{$s}e6))
  let vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
  let lo = vecmin(v(xdut.{$s}s))
  let sink_lo = (sink_lo + lo - abs(sink_lo - lo))/2
  let hi = vecmax(v(xdut.{$s}s))
  let sink_hi = (sink_hi + hi + abs(sink_hi - hi))/2
end
let cmin = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
let cmax = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
let emin = (v(xdut.xa) + v(xdut.xb) - abs(v(xdut.xa) - v(xdut.xb)))/2
let emax = (v(xdut.xa) + v(xdut.xb) + abs(v(xdut.xa) - v(xdut.xb)))/2
let lo = vecmin(cmin - emax)
let vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
let hi = vecmax(cmax - emin)
let vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
let clock = v(xdut.xa) - v(xdut.xea)
let lo = vecmin(clock)
let vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
let hi = vecmax(clock)
let vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
let clock = v(xdut.xb) - v(xdut.xeb)
let lo = vecmin(clock)
let vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
let hi = vecmax(clock)
let vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
let follow = v(vdd) - (v(xdut.ckfp) + v(xdut.ckfn) - abs(v(xdut.ckfp) - v(xdut.ckfn)))/2
let hi = vecmax(follow)
let vce_hi = (vce_hi + hi + abs(vce_hi - hi))/2
let follow = v(vdd) - (v(xdut.ckfp) + v(xdut.ckfn) + abs(v(xdut.ckfp) - v(xdut.ckfn)))/2
let lo = vecmin(follow)
let vce_lo = (vce_lo + lo - abs(vce_lo - lo))/2
let lo = vecmin(v(xdut.xs))
let sink_lo = (sink_lo + lo - abs(sink_lo - lo))/2
let hi = vecmax(v(xdut.xs))
let sink_hi = (sink_hi + hi + abs(sink_hi - hi))/2
let vce_min_v = vce_lo
let vce_max_v = vce_hi
let sink_drain_min_v = sink_lo
let sink_drain_max_v = sink_hi
print vce_min_v vce_max_v sink_drain_min_v sink_drain_max_v

* output bits, delays, glitches and swing on a uniform time grid
linearize v(outp) v(outn) v(ckp) v(ckn) v(vdd) i(vvdd)
let dt = time[1]
let od = v(outp) - v(outn)
let ckd = v(ckp) - v(ckn)
let nw = 64
let wrong = 0
let eye = 1
let glitch = 0
let lsum = 0
let lmin = 1
let lmax = 0
let nr = 0
let nf = 0
let rsum = 0
let fsum = 0
let rmax = 0
let fmax = 0
let j = 0
while j < nw
  let k = floor(j/2)
  let odd = j - 2*k
  if odd > 0.5
    let bit = pb[k]
    let prev = pa[k]
  else
    let bit = pa[k]
    let prev = bit
    if k > 0
      let prev = pb[k-1]
    end
  end
  let sg = 2*bit - 1
  let te = tfirst + ui + j*ui

  * retimer window, 125 ps inside each end
  let seg = od[floor((te+125p)/dt), floor((te+275p)/dt)]
  let low = vecmin(sg*seg)
  if low < eye
    let eye = low
  end
  if low < 0
    let wrong = wrong + 1
  end
  let lv = sg*od[floor((te+300p)/dt)]
  let lsum = lsum + lv
  if lv < lmin
    let lmin = lv
  end
  if lv > lmax
    let lmax = lv
  end

  * clock-to-out where the output changes, glitch where it holds
  * a glitch is the dip below the lower of the levels before and after the edge
  if j > 0
    if abs(bit - prev) > 0.5
      let c1 = floor((te-60p)/dt)
      let cks = ckd[c1, floor((te+60p)/dt)]
      let ckside = cks lt 0
      if odd > 0.5
        let ckside = cks gt 0
      end
      let tck = time[c1] + mean(ckside)*length(ckside)*dt
      let o1 = floor((te-40p)/dt)
      let outs = sg*od[o1, floor((te+300p)/dt)]
      let outside = outs lt 0
      let tout = time[o1] + mean(outside)*length(outside)*dt
      let delay = tout - tck
      if odd > 0.5
        let fsum = fsum + delay
        let nf = nf + 1
        if delay > fmax
          let fmax = delay
        end
      else
        let rsum = rsum + delay
        let nr = nr + 1
        if delay > rmax
          let rmax = delay
        end
      end
    else
      let pre = sg*od[floor((te-60p)/dt)]
      let post = sg*od[floor((te+300p)/dt)]
      let ref = pre
      if post < pre
        let ref = post
      end
      let dip = ref - vecmin(sg*od[floor((te-40p)/dt), floor((te+200p)/dt)])
      if dip > glitch
        let glitch = dip
      end
    end
  end
  let j = j + 1
end
let i1 = floor(tfirst/dt)
let i2 = floor((tfirst + 32*2*ui)/dt)
let idd_ma = -1e3*mean(i(vvdd)[i1, i2])
let power_mw = idd_ma*mean(v(vdd))
let bits = nw
let wrong_bits = wrong
let tcq_rise_ps = 1e12*rsum/nr
let tcq_rise_max_ps = 1e12*rmax
let tcq_fall_ps = 1e12*fsum/nf
let tcq_fall_max_ps = 1e12*fmax
let swing_mv = 1e3*lsum/nw
let swing_min_mv = 1e3*lmin
let swing_max_mv = 1e3*lmax
let eye_mv = 1e3*eye
let glitch_mv = 1e3*glitch
let glitch_pct = 100*glitch*nw/lsum
print bits wrong_bits tcq_rise_ps tcq_rise_max_ps tcq_fall_ps tcq_fall_max_ps
print swing_mv swing_min_mv swing_max_mv eye_mv glitch_mv glitch_pct idd_ma power_mw

* setup and hold, the data phase swept by bisection after 8 ps coarse steps
* a point passes when all twelve output bits of a short run are right
* side 0 moves the change toward the edge from before, side 1 from after
* until a point passes, the search steps outward to 200 ps
foreach side 0 1
  set pass = 999
  set fail = -999
  set try = 40
  repeat 24
    let lagv = -1p*$try
    if $side > 0.5
      let lagv = 1p*$try - 2*ui
    end
    alterparam lag = $&lagv
    reset
    tran 0.5p 6.4n 0 1p
    linearize v(outp) v(outn)
    let dt = time[1]
    let od = v(outp) - v(outn)
    let wrong = 0
    let j = 0
    while j < 12
      let k = floor(j/2)
      let bit = pa[k]
      if j - 2*k > 0.5
        let bit = pb[k]
      end
      let te = tfirst + ui + j*ui
      let seg = (2*bit - 1)*od[floor((te+125p)/dt), floor((te+275p)/dt)]
      if vecmin(seg) < 0
        let wrong = wrong + 1
      end
      let j = j + 1
    end
    if wrong > 0
      set fail = $try
    else
      set pass = $try
    end
    if $pass - $fail < 1.5
      break
    end
    let next = $try - 8
    if $fail > -999
      let next = floor(($pass + $fail)/2)
    end
    if $pass > 998
      let next = $try + 8
    end
    if next < -60
      break
    end
    if next > 200
      break
    end
    set try = "$&next"
  end
  if $side > 0.5
    set hold = $pass
  else
    set setup = $pass
  end
end
let setup_ps = $setup
let hold_ps = $hold
let aperture_ps = setup_ps + hold_ps
print setup_ps hold_ps aperture_ps
.endc

cmp_aperture: the instant after its strobe at which a comparator reads a moving input, and its decision time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cmp.sp
.param vdd=1.8

VDD vdd 0 {vdd}

* signal: 50 ohm per side about 0.9 V; VDP/VDN carry the two halves of a ramp set in .control
VCI  cm  0 dc 0.9
VDP  ip1 cm pwl(0 0 1 0)
VDN  in1 cm pwl(0 0 1 0)
RIP  ip1 inp 50
RIN  in1 inn 50

* taps: 400 ohm and 0.5 pF each, as the ladder presents them, about 0.9 V
VTC  tcm 0 dc 0.9
VTP  tp1 tcm dc 0
VTN  tn1 tcm dc 0
RTP  tp1 thp 400
RTN  tn1 thn 400
CTP  thp 0 0.5p
CTN  thn 0 0.5p

* one strobe from reset, 0.2 ns edges: its mid-point at 5.1 ns is the reference instant
VCK  ck 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)

XDUT vdd 0 inp inn thp thn ck q qb rdy cmp
CQ   q   0 6f
CQB  qb  0 6f
CRDY rdy 0 6f

.save v(q) v(qb) v(ck) v(rdy)

.control
set num_threads=1
option reltol=1e-4
* made before the first tran, so they outlive every run's plot
let ap = vector(3)
let dec = vector(3)
let pw = vector(8)
let ix = 0
let lo = 0
let hi = 0
let mid = 0
let dir = 0
let tr = 0
let tf = 0
let tdc = 0

* The input ramps at 46 mV/ns differential (the -0.5 dBFS sine at 9.956 MHz near zero) from 3 to 8 ns and
* is flat outside, crossing the threshold at tc. A comparator that reads the input at 5.1 ns + t_ap decides
* high when tc < 5.1 ns + t_ap - offset/slope on a rising ramp, and the falling ramp moves the flip the other
* way, so the mean of the two flips is t_ap with the offset taken out. 10 halvings of 2 ns (2 ps).
let slope = 46e6
let tref = 5.1e-9
foreach th 0 0.3 0.6
  alter @vtp[dc] = $th / 2
  alter @vtn[dc] = -$th / 2
  foreach sgn 1 -1
    let dir = $sgn
    let lo = tref - 0.5e-9
    let hi = tref + 1.5e-9
    let k = 0
    while k < 10
      let mid = (lo + hi) / 2
      let pw[0] = 0
      let pw[1] = ($th + dir * slope * (3e-9 - mid)) / 2
      let pw[2] = 3e-9
      let pw[3] = pw[1]
      let pw[4] = 8e-9
      let pw[5] = ($th + dir * slope * (8e-9 - mid)) / 2
      let pw[6] = 20e-9
      let pw[7] = pw[5]
      let pn = -pw
      let pn[0] = 0
      let pn[2] = 3e-9
      let pn[4] = 8e-9
      let pn[6] = 20e-9
      alter @vdp[pwl] = [ $&pw ]
      alter @vdn[pwl] = [ $&pn ]
      tran 10p 20n
      let n = length(time) - 1
      let vq = v(q)
      let vqb = v(qb)
      let high = 0
      if vq[n] - vqb[n] > 0
        let high = 1
      end
      let up = 0
      if dir > 0
        let up = 1
      end
      if high = up
        let lo = mid
      else
        let hi = mid
      end
      let k = k + 1
    end
    if dir > 0
      let tr = (lo + hi) / 2
    else
      let tf = (lo + hi) / 2
    end
  end
  let ap[ix] = ((tr + tf) / 2 - tref) * 1e12
  let offv = slope * (tf - tr) / 2 * 1000
  let apx = ap[ix]
  echo "info: THP-THN $th V: reads the input $&apx ps after the strobe, offset $&offv mV"

  * decision: CK to RDY on the rising ramp 1 mV past the threshold at the reading instant
  let tc = tr - 1e-3 / slope
  let pw[0] = 0
  let pw[1] = ($th + slope * (3e-9 - tc)) / 2
  let pw[2] = 3e-9
  let pw[3] = pw[1]
  let pw[4] = 8e-9
  let pw[5] = ($th + slope * (8e-9 - tc)) / 2
  let pw[6] = 20e-9
  let pw[7] = pw[5]
  let pn = -pw
  let pn[0] = 0
  let pn[2] = 3e-9
  let pn[4] = 8e-9
  let pn[6] = 20e-9
  alter @vdp[pwl] = [ $&pw ]
  alter @vdn[pwl] = [ $&pn ]
  tran 10p 20n
  let tdc = -1
  meas tran tdc trig v(ck) val=0.9 rise=1 targ v(rdy) val=0.9 rise=1
  if tdc < 0
    echo "error: no RDY on the decision run at THP-THN $th V"
  end
  let dec[ix] = tdc * 1e12
  let ix = ix + 1
end
let aperture_ps = vecmax(ap)
let decide_ps = vecmax(dec)
echo "aperture_ps = $&aperture_ps"
echo "decide_ps = $&decide_ps"
.endc

.end

cmp_cm: comparator threshold against input common mode (review R9), decision time and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cmp.sp
.param vdd=1.8

VDD vdd 0 {vdd}

* signal input: 50 ohm per side (the S1 comparators sit directly on the driven input);
* VCI common mode, VDI/2 per side the differential DC, VDP/2 per side a toggling overdrive
VCI  cm  0 dc 0.9
VDIP ip1 cm dc 0
VDIN in1 cm dc 0
VDPP ip2 ip1 dc 0
VDPN in2 in1 dc 0
RIP  ip2 inp 50
RIN  in2 inn 50

* thresholds: ladder taps, 0.4 kohm Thevenin (800 ohm segments) and 0.5 pF MIM decoupling each
VTC  tcm 0 dc 0.9
VTDP tp1 tcm dc 0.3
VTDN tn1 tcm dc -0.3
RTP  tp1 thp 400
RTN  tn1 thn 400
CTP  thp 0 0.5p
CTN  thn 0 0.5p

* CK (a PSEB/P1EB from clkgen: 0.2 ns edges); the bisection strobes once at 5 ns
VCK  ck 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)

XDUT vdd 0 inp inn thp thn ck q qb rdy cmp
* outputs: MDAC DAC gating and the decoder's input flop (estimated)
CQ   q   0 6f
CQB  qb  0 6f
CRDY rdy 0 6f

.save v(vdd) v(ck) v(rdy) v(q) v(qb) v(xdut.sp) v(xdut.sn) i(vdd)

.control
set num_threads=1
option reltol=1e-4
* every vector the loops update is made here, in the constants plot: a vector made after a tran
* belongs to that run's plot and is gone after the next tran
let res = vector(6)
let sv = vector(4)
let ev = vector(2)
let tv = vector(4)
let tdmax = 0
let pmax = 0
let tdok = 1
let pw = 0
let plk = 0
let tdw = 0
let thr = 0
let ix = 0
let terr = 0
let tshift = 0
foreach th 0.6 0
  foreach dcm 0 0.05 -0.05
    alter @vtdp[dc] = $th / 2
    alter @vtdn[dc] = -$th / 2
    alter @vci[dc] = 0.9 + $dcm
    let lo = $th - 0.25
    let hi = $th + 0.25
    let k = 0
    while k < 14
      let mid = (lo + hi) / 2
      alter @vdip[dc] = mid / 2
      alter @vdin[dc] = -mid / 2
      tran 20p 20n
      let n = length(time) - 1
      let dsp = v(xdut.sp)
      let dsn = v(xdut.sn)
      let dd = dsp[n] - dsn[n]
      if dd > 0
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    let thr = (lo + hi) / 2
    let res[ix] = thr
    let thrmv = thr * 1000
    echo "info: THP-THN $th V, cm offset $dcm V: threshold $&thrmv mV"
    let ix = ix + 1
  end
end
* res: [0.6: matched, +50, -50] [0: matched, +50, -50]
let sv[0] = abs(res[1] - res[0])
let sv[1] = abs(res[2] - res[0])
let sv[2] = abs(res[4] - res[3])
let sv[3] = abs(res[5] - res[3])
let tshift = 1000 * vecmax(sv)
let ev[0] = abs(res[0] - 0.6)
let ev[1] = abs(res[3])
let terr = 1000 * vecmax(ev)
echo "thr_shift_mv = $&tshift"
echo "thr_err_mv = $&terr"

* ---- clocked run at 20 MHz, matched common mode, 1 mV overdrive alternating each cycle
alter @vci[dc] = 0.9
let ix = 0
foreach th 0.6 0
  alter @vtdp[dc] = $th / 2
  alter @vtdn[dc] = -$th / 2
  let thr = res[ix]
  alter @vdip[dc] = (thr + 0.001) / 2
  alter @vdin[dc] = -(thr + 0.001) / 2
  * -2 mV differential in the odd cycles: input changes while CK is low (t = 55 ns, 155 ns, ...)
  alter @vdpp[pulse] = [ 0 -0.001 55n 0.2n 0.2n 49.6n 100n ]
  alter @vdpn[pulse] = [ 0 0.001 55n 0.2n 0.2n 49.6n 100n ]
  tran 10p 280n
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 trig v(ck) val=0.9 rise=2 targ v(rdy) val=0.9 rise=2
  meas tran t2 trig v(ck) val=0.9 rise=3 targ v(rdy) val=0.9 rise=3
  meas tran t3 trig v(ck) val=0.9 rise=4 targ v(rdy) val=0.9 rise=4
  meas tran t4 trig v(ck) val=0.9 rise=5 targ v(rdy) val=0.9 rise=5
  let tv[0] = t1
  let tv[1] = t2
  let tv[2] = t3
  let tv[3] = t4
  if vecmin(tv) < 0
    let tdok = 0
  end
  let tdw = vecmax(tv)
  if tdw > tdmax
    let tdmax = tdw
  end
  let pav = -1
  meas tran pav avg i(vdd) from=55n to=255n
  let vdv = v(vdd)
  let pw = -pav * vdv[0]
  if pw > pmax
    let pmax = pw
  end
  * CK high as in power-down (the strobes PSEB/P1EB are high while every phase is low), decided
  let pl = -1
  meas tran pl avg i(vdd) from=265n to=279n
  let plk = -pl
  let ix = ix + 3
end
if tdok > 0
  let tdns = tdmax * 1e9
  echo "t_dec_ns = $&tdns"
end
let puw = pmax * 1e6
echo "power_uw = $&puw"
let pln = plk * 1e9
echo "pd_leak_na = $&pln"
.endc

.end

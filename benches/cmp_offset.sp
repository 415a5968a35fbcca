cmp_offset: input-referred offset of one comparator, by bisection over single strobes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cmp.sp
.param vdd=1.8

VDD vdd 0 {vdd}

* signal: 50 ohm per side about 0.9 V, VDP/VDN set the differential input
VCI  cm  0 dc 0.9
VDP  ip1 cm dc 0
VDN  in1 cm dc 0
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

* one strobe from reset at 5 ns, 0.2 ns edges
VCK  ck 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)

XDUT vdd 0 inp inn thp thn ck q qb rdy cmp
CQ   q   0 6f
CQB  qb  0 6f
CRDY rdy 0 6f

.save v(q) v(qb)

.control
set num_threads=1
option reltol=1e-4
* made before the first tran, so they outlive every run's plot
let res = vector(2)
let ix = 0
let lo = 0
let hi = 0
let mid = 0

* offset = the input at which the decision flips, less THP - THN: at the centre tap setting (0 V) and at
* the flash's outer one (0.6 V, taps 1.2 and 0.6 V), 12 halvings of +-100 mV (49 uV)
foreach th 0 0.6
  alter @vtp[dc] = $th / 2
  alter @vtn[dc] = -$th / 2
  let lo = $th - 0.1
  let hi = $th + 0.1
  let k = 0
  while k < 12
    let mid = (lo + hi) / 2
    alter @vdp[dc] = mid / 2
    alter @vdn[dc] = -mid / 2
    tran 20p 20n
    let n = length(time) - 1
    let vq = v(q)
    let vqb = v(qb)
    if vq[n] - vqb[n] > 0
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let res[ix] = (lo + hi) / 2 - $th
  let ix = ix + 1
end
let offset_mv = res[0] * 1000
let offset_outer_mv = res[1] * 1000
echo "offset_mv = $&offset_mv"
echo "offset_outer_mv = $&offset_outer_mv"
.endc

.end

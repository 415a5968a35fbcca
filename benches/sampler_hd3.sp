sampler_hd3: stage-1 input sampling network alone (R4): HD3 at 9.8 MHz and tracking-delay spread
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.param vdd=1.8

* one half unit of mdac1: 50 fF MIM, bootstrapped input switch, bottom-plate parasitic, and the off
* switches on its bottom plate (DAC switches to the references, or the flip-around switch)
.subckt unit_dac TP IN G VRP VRN VDD
XC  TP BP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CBP BP 0 3.5f
XMS BP G IN 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP BP VDD VRP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN BP 0 VRN 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends unit_dac
.subckt unit_flip TP IN G VO
XC  TP BP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CBP BP 0 3.5f
XMS BP G IN 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMF BP 0 VO 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends unit_flip

VDD vdd 0 {vdd}
VCMI vcmi 0 0.3
* P1 = PS high 3..26.5 ns of each 50 ns, 0.5 ns edges; PSE's fall starts 0.3 ns earlier, its mid-point
* (26.45 ns) is the sampling instant
Vps ps 0 PULSE(0 {vdd} 2.5n 0.5n 0.5n 23.5n 50n)
Vpsb psb 0 PULSE({vdd} 0 2.5n 0.5n 0.5n 23.5n 50n)
Vpse pse 0 PULSE(0 {vdd} 2.5n 0.5n 0.5n 23.2n 50n)

* input: ramps about 0.9 V (set in .control) for the first 10 periods, then the sine from 550 ns
VRP rp 0 PWL(0 0 1 0)
VRN rn 0 PWL(0 0 1 0)
VSP sip rp SIN(0.9 0.37762 9.8MEG 550n 0 0)
VSN sin rn SIN(0.9 -0.37762 9.8MEG 550n 0 0)
RSP sip vinp 50
RSN sin vinn 50

* per side: bootstrap generator, top-plate reset to VCMI, 6 DAC and 2 flip-around half units (mdac1's
* sizes), top-plate wire and ota1's input gate (estimates)
XBP vdd 0 vinp gsp ps psb bootsw
XMRP tpp pse vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWP tpp 0 15f
CGP tpp 0 45f
XP0 tpp vinp gsp vrp_off vrn_off vdd unit_dac
XP1 tpp vinp gsp vrp_off vrn_off vdd unit_dac
XP2 tpp vinp gsp vrp_off vrn_off vdd unit_dac
XP3 tpp vinp gsp vrp_off vrn_off vdd unit_dac
XP4 tpp vinp gsp vrp_off vrn_off vdd unit_dac
XP5 tpp vinp gsp vrp_off vrn_off vdd unit_dac
XP6 tpp vinp gsp vop unit_flip
XP7 tpp vinp gsp vop unit_flip
XBN vdd 0 vinn gsn ps psb bootsw
XMRN tpn pse vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWN tpn 0 15f
CGN tpn 0 45f
XN0 tpn vinn gsn vrp_off vrn_off vdd unit_dac
XN1 tpn vinn gsn vrp_off vrn_off vdd unit_dac
XN2 tpn vinn gsn vrp_off vrn_off vdd unit_dac
XN3 tpn vinn gsn vrp_off vrn_off vdd unit_dac
XN4 tpn vinn gsn vrp_off vrn_off vdd unit_dac
XN5 tpn vinn gsn vrp_off vrn_off vdd unit_dac
XN6 tpn vinn gsn von unit_flip
XN7 tpn vinn gsn von unit_flip
* the off switches see the references and the idle OTA outputs at VCM
VRPO vrp_off 0 1.3
VRNO vrn_off 0 0.5
VOP vop 0 0.9
VON von 0 0.9

.save v(sip) v(sin) v(tpp) v(tpn) v(xp0.bp) v(xp1.bp) v(xp2.bp) v(xp3.bp) v(xp4.bp) v(xp5.bp) v(xp6.bp)
+ v(xp7.bp) v(xn0.bp) v(xn1.bp) v(xn2.bp) v(xn3.bp) v(xn4.bp) v(xn5.bp) v(xn6.bp) v(xn7.bp)

.control
set num_threads=1
let slope = 20e6
let ts0 = 26.45e-9

* ramps: in period k the P side crosses 0.5, 0.7, 0.9, 1.1, 1.3 V (k = 0..4 rising, 5..9 falling) at
* 20 mV/ns at its sampling instant, from 10 ns before it to 2 ns after; the N side mirrors it
let pwp = vector(66)
let pwn = vector(66)
let pwp[0] = 0
let pwp[1] = 0
let pwn[0] = 0
let pwn[1] = 0
let prev = 0
let i = 2
let k = 0
while k < 10
  let ts = ts0 + k * 50e-9
  let dir = 1
  let j = k
  if k > 4
    let dir = -1
    let j = k - 5
  end
  let dev = 0.2 * j - 0.4
  let pwp[i] = ts - 10.5e-9
  let pwp[i+1] = prev
  let pwp[i+2] = ts - 10e-9
  let pwp[i+3] = dev - dir * 0.2
  let pwp[i+4] = ts + 2e-9
  let pwp[i+5] = dev + dir * 0.04
  let prev = dev + dir * 0.04
  let i = i + 6
  let k = k + 1
end
let pwp[62] = 502e-9
let pwp[63] = prev
let pwp[64] = 503e-9
let pwp[65] = 0
let i = 0
while i < 66
  let pwn[i] = pwp[i]
  let pwn[i+1] = -pwp[i+1]
  let i = i + 2
end
alter @vrp[pwl] = [ $&pwp ]
alter @vrn[pwl] = [ $&pwn ]

* the model's tracking run sets whole = 0: the ramps alone, without the sine record
let whole = 1
let tstop = 5.552e-6
if whole = 0
  let tstop = 0.5e-6
end
tran 0.1n $&tstop 0 0.05n

* sample of a side: its mean bottom-plate voltage less its top plate, at the sampling instant
let vcp = (v(xp0.bp) + v(xp1.bp) + v(xp2.bp) + v(xp3.bp) + v(xp4.bp) + v(xp5.bp) + v(xp6.bp) + v(xp7.bp)) / 8 - v(tpp)
let vcn = (v(xn0.bp) + v(xn1.bp) + v(xn2.bp) + v(xn3.bp) + v(xn4.bp) + v(xn5.bp) + v(xn6.bp) + v(xn7.bp)) / 8 - v(tpn)
let ep = v(sip) - vcp - 0.3
let en = v(sin) - vcn - 0.3

* tracking delay at each level from its rising and falling crossings: static errors cancel
let erp = vector(10)
let ern = vector(10)
let k = 0
while k < 10
  let ts = ts0 + k * 50e-9
  meas tran epk find ep at=$&ts
  meas tran enk find en at=$&ts
  let erp[k] = epk
  let ern[k] = enk
  let k = k + 1
end
let taup = (erp[0,4] - erp[5,9]) / (2 * slope) * 1e9
let taun = (ern[5,9] - ern[0,4]) / (2 * slope) * 1e9
let sprp = vecmax(taup) - vecmin(taup)
let sprn = vecmax(taun) - vecmin(taun)
let track_spread_ns = sprp
if sprn > sprp
  let track_spread_ns = sprn
end
let j = 0
foreach lv 05 07 09 11 13
  let tj = taup[j]
  echo "tau_p_$lv = $&tj"
  let j = j + 1
end
echo "track_spread_ns = $&track_spread_ns"

if whole = 1
* coherent record: 100 samples from 550 ns, carrier in bin 49, HD3 folded to bin 47
let d = vector(100)
let k = 0
while k < 100
  let ts = 550e-9 + ts0 + k * 50e-9
  meas tran xk find vcp at=$&ts
  meas tran yk find vcn at=$&ts
  let d[k] = xk - yk
  let k = k + 1
end
let kk = vector(100)
let a1 = 2 * pi * 49 * kk / 100
let a3 = 3 * a1
let re1 = mean(d * cos(a1)) * 100
let im1 = mean(d * sin(a1)) * 100
let re3 = mean(d * cos(a3)) * 100
let im3 = mean(d * sin(a3)) * 100
let hd3_dbc = 10 * log10((re3 * re3 + im3 * im3) / (re1 * re1 + im1 * im1))
let amp_v = 2 * sqrt(re1 * re1 + im1 * im1) / 100
let hd3_below_db = -hd3_dbc
echo "amp_v = $&amp_v"
echo "hd3_dbc = $&hd3_dbc"
echo "hd3_below_db = $&hd3_below_db"
end
.endc
.end

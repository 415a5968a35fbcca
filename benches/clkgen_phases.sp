clkgen_phases: non-overlap, early phases and power-down of clkgen with its estimated loads
* CLK 20 MHz 1.8 V square, 0.5 ns edges, 50 ohm; PD through 1 kohm with 1 ns edges: low to 310 ns,
* then high with CLK still running.
* Prints:
*   nonoverlap_ns  worst over 4 cycles of (P1 fall 50 % -> P2 rise 50 %) and (P2 fall 50 % -> P1 rise 50 %)
*   early_ns       worst (smallest) of P1E fall -> P1 fall and P2E fall -> P2 fall, 50 % points
*   rise_skew_ns   worst |PxE rise - Px rise| (they should rise together)
*   bar_skew_ns    worst |Px 50 % - PxB 50 %| at the edges (bars cross the phases)
*   pd_vmax_mv     highest of P1, P2, P1E, P2E over the last 150 ns in PD (held low)
*   pd_bar_vmin_v  lowest of the bars over the same time (held high)
*   pd_leak_ua     VDD current in PD with CLK running, averaged over the last 2 clock periods
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clkgen.sp
.param vdd=1.8

VDD  vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 24.5n 50n)
RCLK clks clk 50
VPD  pds 0 pulse(0 {vdd} 310n 1n 1n 1u 2u)
RPD  pds pd 1k

XDUT vdd 0 clk pd pdb p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen

* estimated loads (INTERFACES.md)
CP1   p1   0 1p
CP1B  p1b  0 1p
CP2   p2   0 1p
CP2B  p2b  0 1p
CP1E  p1e  0 0.5p
CP1EB p1eb 0 0.5p
CP2E  p2e  0 0.5p
CP2EB p2eb 0 0.5p
CPDB  pdb  0 0.5p

.save v(vdd) v(clk) v(pd) v(pdb) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(vdd)

.control
set num_threads=1
tran 5p 610n
let vv = v(vdd)
let vh = vv[0] / 2
let no = vector(8)
let ea = vector(8)
let rs = vector(8)
let bs = vector(16)
let k = 0
let ok = 1
* cycles with P1 rising near 62.5 + 50*i ns, i = 0..3
while k < 4
  let t0 = 55n + k * 50n
  let t0n = t0 * 1e9
  * P1 rise, P1E rise, P1B fall
  meas tran a1 when v(p1)=$&vh rise=1 td=$&t0
  meas tran a2 when v(p1e)=$&vh rise=1 td=$&t0
  meas tran a3 when v(p1b)=$&vh fall=1 td=$&t0
  * P1E fall, P1 fall, P1B rise
  meas tran b1 when v(p1e)=$&vh fall=1 td=$&t0
  meas tran b2 when v(p1)=$&vh fall=1 td=$&t0
  meas tran b3 when v(p1b)=$&vh rise=1 td=$&t0
  * then P2 rise, P2E rise, P2B fall, P2E fall, P2 fall, P2B rise
  meas tran c1 when v(p2)=$&vh rise=1 td=$&t0
  meas tran c2 when v(p2e)=$&vh rise=1 td=$&t0
  meas tran c3 when v(p2b)=$&vh fall=1 td=$&t0
  meas tran d1 when v(p2e)=$&vh fall=1 td=$&t0
  meas tran d2 when v(p2)=$&vh fall=1 td=$&t0
  meas tran d3 when v(p2b)=$&vh rise=1 td=$&t0
  * the next P1 rise
  let t1 = d2
  meas tran e1 when v(p1)=$&vh rise=1 td=$&t1
  let no[2*k] = c1 - b2
  let no[2*k+1] = e1 - d2
  let ea[2*k] = b2 - b1
  let ea[2*k+1] = d2 - d1
  let rs[2*k] = abs(a2 - a1)
  let rs[2*k+1] = abs(c2 - c1)
  let bs[4*k] = abs(a3 - a1)
  let bs[4*k+1] = abs(b3 - b2)
  let bs[4*k+2] = abs(c3 - c1)
  let bs[4*k+3] = abs(d3 - d2)
  let k = k + 1
end
let nons = vecmin(no) * 1e9
let earl = vecmin(ea) * 1e9
let rsk = vecmax(rs) * 1e9
let bsk = vecmax(bs) * 1e9
echo "nonoverlap_ns = $&nons"
echo "early_ns = $&earl"
echo "rise_skew_ns = $&rsk"
echo "bar_skew_ns = $&bsk"
meas tran m1 max v(p1) from=460n to=610n
meas tran m2 max v(p2) from=460n to=610n
meas tran m3 max v(p1e) from=460n to=610n
meas tran m4 max v(p2e) from=460n to=610n
meas tran n1 min v(p1b) from=460n to=610n
meas tran n2 min v(p2b) from=460n to=610n
meas tran n3 min v(p1eb) from=460n to=610n
meas tran n4 min v(p2eb) from=460n to=610n
meas tran n5 min v(pdb) from=460n to=610n
let mv = vector(4)
let mv[0] = m1
let mv[1] = m2
let mv[2] = m3
let mv[3] = m4
let nv = vector(4)
let nv[0] = n1
let nv[1] = n2
let nv[2] = n3
let nv[3] = n4
let pdv = vecmax(mv) * 1000
let pdbv = vecmin(nv)
echo "pd_vmax_mv = $&pdv"
echo "pd_bar_vmin_v = $&pdbv"
echo "info: PDB lowest in PD (should be 0) $&n5 V"
meas tran il avg i(vdd) from=510n to=610n
let ileak = -il * 1e6
echo "pd_leak_ua = $&ileak"
meas tran ia avg i(vdd) from=105n to=205n
let pw = -ia * vv[0] * 1e6
echo "power_uw = $&pw"
.endc

.end

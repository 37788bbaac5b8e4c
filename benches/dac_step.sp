LOISA dac_step: the DAC's charge error at each kind of transition, INT1 integrating as the load
* Powered up from all-zero (uic, 20 ns supply ramp, EN at 100 ns) as the converter bench is; int1 in
* reset until 600 ns, then integrating from a 0.3 V input CM (its virtual grounds at ~0.3 V as in the
* loop); a slow differential-only servo outside the IP (fixture) holds its DC point. The DAC latch is
* driven through its own inputs (q_hi, q_lo through 5 kOhm, set at the clock's rising edges as the
* quantizer does; clock through 50 ohm with 0.5 ns edges; dac_zero low) through the states
*   v = 0 0 +1 0 0 -1 0 0 +1 -1 -1 +1 0 0 (one a period from the falling edge at 1.0625 us),
* which hold every kind of transition and keep int1's output within +-1 level*T.
* The differential current into vgp/vgn is read through 0 V sources in series between dac.vgp/vgn and
* int1.vgp/vgn and referred to an ideal differential virtual ground (each side's current corrected by
* (v(vg) - vg CM)/R_dac: int1's own finite gain and bandwidth, linear and the same for R_in, are not
* the DAC's). For the transition at falling edge t_k from state a to b, over [t_k - T/2, t_k + T/2]:
*   e_ab = (Q - I_a (T/2 + t_d) - I_b (T/2 - t_d)) / (level * T)
* with I_a, I_b the steady currents of the two states (the last 20 ns of each half-window) and
* level = (I(+1) - I(-1))/2. t_d is one delay common to every transition, fitted by least squares:
* a delay shared by all transitions shifts the DAC's waveform in time (it adds to the loop's excess
* delay) and moves no charge between pulses; what differs between kinds of transition does.
* Prints e_0p e_0m e_p0 e_m0 e_pm e_mp (level*T; 0 -> +1 etc., mean where a kind occurs twice),
* trans_err_max (largest |e|), dac_delay_ps (t_d after the clock source's falling edge), skew_ps
* (largest |t(dsp) - t(dsn)| at the switch nodes' mid-swing crossings), v0_kick_mv (largest
* excursion of V0 from its value before the sequence), idd_ua and irefp_ua (the DAC's mean VDD and
* VREFP current over the sequence). A wrong latch state prints nothing.
Vdd vdd 0 pwl(0 0 20n {vdd})
* the DAC's own supply, to read its current
Vddd vddd 0 pwl(0 0 20n {vdd})
Vrp vrpx 0 pwl(0 0 20n 0.6)
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 pwl(0 0 20n 0.3)
Rip vipx vinp 10
Vin vinx 0 pwl(0 0 20n 0.3)
Rin vinx vinn 10
* 8 MHz clock from 125 ns, falling edges at 62.5 ns + k * 125 ns
Vck ckx 0 pulse(0 {vdd} 125n 0.5n 0.5n 62n 125n)
Rck ckx clk 50
Vqh qhx 0 pwl(0 0 1250.0000n 0 1250.5000n {vdd} 1375.0000n {vdd} 1375.5000n 0 2000.0000n 0 2000.5000n {vdd} 2125.0000n {vdd} 2125.5000n 0 2375.0000n 0 2375.5000n {vdd} 2500.0000n {vdd} 2500.5000n 0)
Rqh qhx q_hi 5k
Vql qlx 0 pwl(0 0 1625.0000n 0 1625.5000n {vdd} 1750.0000n {vdd} 1750.5000n 0 2125.0000n 0 2125.5000n {vdd} 2375.0000n {vdd} 2375.5000n 0)
Rql qlx q_lo 5k
Vdz dzx 0 0
Rdz dzx dz 5k
Ven enx 0 pwl(0 0 100n 0 100.5n {vdd})
Ren enx en 50
* int1 in reset until 600 ns, then integrating; trim at its nominal word (ctrim = 3)
Vrst rstx 0 pwl(0 0 20n {vdd} 600n {vdd} 600.5n 0)
Rrst rstx rst 5k
Vt1 t1 0 pwl(0 0 20n {vdd})
Xbias en ib1 ib2 vdd 0 bias
Xi1 vinp vinn vgp vgn outp outn outp outn rst 0 t1 t1 en ib1 vdd 0 int1
* the second bias output into a diode-like load (int2 is not here)
Rib2 ib2 0 20k
Xd q_hi q_lo dz clk vrefp vrefn vgpd vgnd dsp dsn up dn en vddd 0 dac
Vmp vgpd vgp 0
Vmn vgnd vgn 0
* the top level's wire loads on the switch nodes
XCW5 dsp 0 cparasitic c=20f
XCW6 dsn 0 cparasitic c=20f
* differential servo (fixture): 20 uS from the output difference, equal and opposite into vgp/vgn,
* on only while rst is low; with C1 it acts in ~0.7 us, slow against a period
Bsvp vgp 0 i = {20u} * v(outp, outn) * (v(rst) < 0.5 ? 1 : 0)
Bsvn 0 vgn i = {20u} * v(outp, outn) * (v(rst) < 0.5 ? 1 : 0)
.tran 0.1n 2812.5000n 0 0.2n uic
.control
set num_threads=1
run
let vgc = (v(vgp) + v(vgn)) / 2
let rpv = (v(dsp) - v(vgp)) / i(vmp)
let rnv = (v(dsn) - v(vgn)) / i(vmn)
meas tran rpp avg rpv from=1417.5000n to=1437.5000n
meas tran rnn avg rnv from=1417.5000n to=1437.5000n
let ist = (i(vmp) + (v(vgp) - vgc) / rpp) - (i(vmn) + (v(vgn) - vgc) / rnn)
let ok = 1
meas tran u0 find v(up) at=1125.0000n
meas tran d0 find v(dn) at=1125.0000n
if u0 gt 0.5
  let ok = 0
end
if d0 gt 0.5
  let ok = 0
end
meas tran u1 find v(up) at=1250.0000n
meas tran d1 find v(dn) at=1250.0000n
if u1 gt 0.5
  let ok = 0
end
if d1 gt 0.5
  let ok = 0
end
meas tran u2 find v(up) at=1375.0000n
meas tran d2 find v(dn) at=1375.0000n
if u2 lt 0.5
  let ok = 0
end
if d2 gt 0.5
  let ok = 0
end
meas tran u3 find v(up) at=1500.0000n
meas tran d3 find v(dn) at=1500.0000n
if u3 gt 0.5
  let ok = 0
end
if d3 gt 0.5
  let ok = 0
end
meas tran u4 find v(up) at=1625.0000n
meas tran d4 find v(dn) at=1625.0000n
if u4 gt 0.5
  let ok = 0
end
if d4 gt 0.5
  let ok = 0
end
meas tran u5 find v(up) at=1750.0000n
meas tran d5 find v(dn) at=1750.0000n
if u5 gt 0.5
  let ok = 0
end
if d5 lt 0.5
  let ok = 0
end
meas tran u6 find v(up) at=1875.0000n
meas tran d6 find v(dn) at=1875.0000n
if u6 gt 0.5
  let ok = 0
end
if d6 gt 0.5
  let ok = 0
end
meas tran u7 find v(up) at=2000.0000n
meas tran d7 find v(dn) at=2000.0000n
if u7 gt 0.5
  let ok = 0
end
if d7 gt 0.5
  let ok = 0
end
meas tran u8 find v(up) at=2125.0000n
meas tran d8 find v(dn) at=2125.0000n
if u8 lt 0.5
  let ok = 0
end
if d8 gt 0.5
  let ok = 0
end
meas tran u9 find v(up) at=2250.0000n
meas tran d9 find v(dn) at=2250.0000n
if u9 gt 0.5
  let ok = 0
end
if d9 lt 0.5
  let ok = 0
end
meas tran u10 find v(up) at=2375.0000n
meas tran d10 find v(dn) at=2375.0000n
if u10 gt 0.5
  let ok = 0
end
if d10 lt 0.5
  let ok = 0
end
meas tran u11 find v(up) at=2500.0000n
meas tran d11 find v(dn) at=2500.0000n
if u11 lt 0.5
  let ok = 0
end
if d11 gt 0.5
  let ok = 0
end
meas tran u12 find v(up) at=2625.0000n
meas tran d12 find v(dn) at=2625.0000n
if u12 gt 0.5
  let ok = 0
end
if d12 gt 0.5
  let ok = 0
end
meas tran u13 find v(up) at=2750.0000n
meas tran d13 find v(dn) at=2750.0000n
if u13 gt 0.5
  let ok = 0
end
if d13 gt 0.5
  let ok = 0
end
meas tran ilp avg ist from=1417.5000n to=1437.5000n
meas tran ilm avg ist from=2417.5000n to=2437.5000n
let lev = (ilp - ilm) / 2
let tt = 125e-9
meas tran q0 integ ist from=1250.0000n to=1375.0000n
meas tran ia0 avg ist from=1292.5000n to=1312.5000n
meas tran ib0 avg ist from=1355.0000n to=1375.0000n
let z0 = (q0 - (ia0 + ib0) * tt / 2) / (lev * tt)
meas tran q1 integ ist from=1375.0000n to=1500.0000n
meas tran ia1 avg ist from=1417.5000n to=1437.5000n
meas tran ib1 avg ist from=1480.0000n to=1500.0000n
let z1 = (q1 - (ia1 + ib1) * tt / 2) / (lev * tt)
meas tran q2 integ ist from=1625.0000n to=1750.0000n
meas tran ia2 avg ist from=1667.5000n to=1687.5000n
meas tran ib2 avg ist from=1730.0000n to=1750.0000n
let z2 = (q2 - (ia2 + ib2) * tt / 2) / (lev * tt)
meas tran q3 integ ist from=1750.0000n to=1875.0000n
meas tran ia3 avg ist from=1792.5000n to=1812.5000n
meas tran ib3 avg ist from=1855.0000n to=1875.0000n
let z3 = (q3 - (ia3 + ib3) * tt / 2) / (lev * tt)
meas tran q4 integ ist from=2000.0000n to=2125.0000n
meas tran ia4 avg ist from=2042.5000n to=2062.5000n
meas tran ib4 avg ist from=2105.0000n to=2125.0000n
let z4 = (q4 - (ia4 + ib4) * tt / 2) / (lev * tt)
meas tran q5 integ ist from=2125.0000n to=2250.0000n
meas tran ia5 avg ist from=2167.5000n to=2187.5000n
meas tran ib5 avg ist from=2230.0000n to=2250.0000n
let z5 = (q5 - (ia5 + ib5) * tt / 2) / (lev * tt)
meas tran q6 integ ist from=2375.0000n to=2500.0000n
meas tran ia6 avg ist from=2417.5000n to=2437.5000n
meas tran ib6 avg ist from=2480.0000n to=2500.0000n
let z6 = (q6 - (ia6 + ib6) * tt / 2) / (lev * tt)
meas tran q7 integ ist from=2500.0000n to=2625.0000n
meas tran ia7 avg ist from=2542.5000n to=2562.5000n
meas tran ib7 avg ist from=2605.0000n to=2625.0000n
let z7 = (q7 - (ia7 + ib7) * tt / 2) / (lev * tt)
let g0 = (ib0 - ia0) / lev
let g1 = (ib1 - ia1) / lev
let g2 = (ib2 - ia2) / lev
let g3 = (ib3 - ia3) / lev
let g4 = (ib4 - ia4) / lev
let g5 = (ib5 - ia5) / lev
let g6 = (ib6 - ia6) / lev
let g7 = (ib7 - ia7) / lev
let tdn = -(z0 * g0 + z1 * g1 + z2 * g2 + z3 * g3 + z4 * g4 + z5 * g5 + z6 * g6 + z7 * g7) / (g0 * g0 + g1 * g1 + g2 * g2 + g3 * g3 + g4 * g4 + g5 * g5 + g6 * g6 + g7 * g7)
let e0 = z0 + g0 * tdn
let e1 = z1 + g1 * tdn
let e2 = z2 + g2 * tdn
let e3 = z3 + g3 * tdn
let e4 = z4 + g4 * tdn
let e5 = z5 + g5 * tdn
let e6 = z6 + g6 * tdn
let e7 = z7 + g7 * tdn
let e_0p = (e0 + e4) / 2
let e_0m = (e2) / 1
let e_p0 = (e1 + e7) / 2
let e_m0 = (e3) / 1
let e_pm = (e5) / 1
let e_mp = (e6) / 1
let emax = 0
if abs(e0) gt emax
  let emax = abs(e0)
end
if abs(e1) gt emax
  let emax = abs(e1)
end
if abs(e2) gt emax
  let emax = abs(e2)
end
if abs(e3) gt emax
  let emax = abs(e3)
end
if abs(e4) gt emax
  let emax = abs(e4)
end
if abs(e5) gt emax
  let emax = abs(e5)
end
if abs(e6) gt emax
  let emax = abs(e6)
end
if abs(e7) gt emax
  let emax = abs(e7)
end
let dly = tdn * tt * 1e12
let skmax = 0
meas tran tp0 when v(dsp)=0.150 fall=1 td=1310.5000n
meas tran tn0 when v(dsn)=0.450 rise=1 td=1310.5000n
let sk0 = abs(tp0 - tn0) * 1e12
if sk0 gt skmax
  let skmax = sk0
end
meas tran tp1 when v(dsp)=0.150 rise=1 td=1435.5000n
meas tran tn1 when v(dsn)=0.450 fall=1 td=1435.5000n
let sk1 = abs(tp1 - tn1) * 1e12
if sk1 gt skmax
  let skmax = sk1
end
meas tran tp2 when v(dsp)=0.450 rise=1 td=1685.5000n
meas tran tn2 when v(dsn)=0.150 fall=1 td=1685.5000n
let sk2 = abs(tp2 - tn2) * 1e12
if sk2 gt skmax
  let skmax = sk2
end
meas tran tp3 when v(dsp)=0.450 fall=1 td=1810.5000n
meas tran tn3 when v(dsn)=0.150 rise=1 td=1810.5000n
let sk3 = abs(tp3 - tn3) * 1e12
if sk3 gt skmax
  let skmax = sk3
end
meas tran tp4 when v(dsp)=0.150 fall=1 td=2060.5000n
meas tran tn4 when v(dsn)=0.450 rise=1 td=2060.5000n
let sk4 = abs(tp4 - tn4) * 1e12
if sk4 gt skmax
  let skmax = sk4
end
meas tran tp5 when v(dsp)=0.300 rise=1 td=2185.5000n
meas tran tn5 when v(dsn)=0.300 fall=1 td=2185.5000n
let sk5 = abs(tp5 - tn5) * 1e12
if sk5 gt skmax
  let skmax = sk5
end
meas tran tp6 when v(dsp)=0.300 fall=1 td=2435.5000n
meas tran tn6 when v(dsn)=0.300 rise=1 td=2435.5000n
let sk6 = abs(tp6 - tn6) * 1e12
if sk6 gt skmax
  let skmax = sk6
end
meas tran tp7 when v(dsp)=0.150 rise=1 td=2560.5000n
meas tran tn7 when v(dsn)=0.450 fall=1 td=2560.5000n
let sk7 = abs(tp7 - tn7) * 1e12
if sk7 gt skmax
  let skmax = sk7
end
meas tran v0r avg v(xd.v0) from=900n to=1000n
meas tran v0hi max v(xd.v0) from=1000n to=2812.5000n
meas tran v0lo min v(xd.v0) from=1000n to=2812.5000n
let kick = v0hi - v0r
if v0r - v0lo gt kick
  let kick = v0r - v0lo
end
let kickmv = kick * 1000
meas tran iddm avg i(vddd) from=1062.5000n to=2812.5000n
meas tran irpm avg i(vrp) from=1062.5000n to=2812.5000n
let idd = -iddm * 1e6
let irp = -irpm * 1e6
if ok gt 0.5
  echo "e_0p = $&e_0p"
  echo "e_0m = $&e_0m"
  echo "e_p0 = $&e_p0"
  echo "e_m0 = $&e_m0"
  echo "e_pm = $&e_pm"
  echo "e_mp = $&e_mp"
  echo "trans_err_max = $&emax"
  echo "dac_delay_ps = $&dly"
  echo "skew_ps = $&skmax"
  echo "v0_kick_mv = $&kickmv"
  echo "idd_ua = $&idd"
  echo "irefp_ua = $&irp"
else
  echo "DAC latch in a wrong state (up, dn): no figures"
end
.endc
.end

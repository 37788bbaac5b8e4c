LOISA dac_step: the DAC's charge error at each kind of transition, INT1 integrating as the load
* Powered up from all-zero (uic, 20 ns supply ramp, EN at 100 ns) as the converter bench is; int1 in
* reset until 600 ns, then integrating from a 0.3 V input CM (its virtual grounds at ~0.3 V as in the
* loop); a slow differential-only servo outside the IP (fixture) holds its DC point. The DAC latch is
* driven through its own inputs (q_hi, q_lo through 5 kOhm, set at the clock's rising edges as the
* quantizer does; clock through 50 ohm with 0.5 ns edges; dac_zero low) through the states
*   v = 0 0 0 0 +1 0 0 0 0 -1 0 0 0 0 +1 -1 -1 +1 0 0 0 0 -1 +1 +1 -1 0 0 0 0
* (one a period from the falling edge at 1062.5 ns), which hold every kind of transition twice and keep
* int1's output within +-1 level*T. Every zero is held for four periods (500 ns), so that V0's recovery
* after its kick is over within the hold and the zero level at a hold's end is a steady state.
* The differential current into vgp/vgn is read through 0 V sources in series between dac.vgp/vgn and
* int1.vgp/vgn and referred to an ideal differential virtual ground (each side's current corrected by
* (v(vg) - vg CM)/R_dac: int1's own finite gain and bandwidth, linear and the same for R_in, are not
* the DAC's). The steady currents I(+1), I(-1), I(0) are the means over the last 20 ns of every
* period of that state that ends a hold (one value a level, for the whole sequence), and
* level = (I(+1) - I(-1))/2. The whole sequence is cut at its transitions: the transition at falling
* edge t_k from state a to b owns everything up to the next transition t_n (the whole hold of b, so
* its tail, and after a transition to zero V0's recovery, is counted in it):
*   e_ab = (Q[t_k, t_n] - I_a t_d - I_b (t_n - t_k - t_d)) / (level * T)
* t_d is one delay common to every transition, fitted by least squares: a delay shared by all
* transitions shifts the DAC's waveform in time (it adds to the loop's excess delay) and moves no
* charge between pulses; what differs between kinds of transition does.
* Prints e_0p e_0m e_p0 e_m0 e_pm e_mp (level*T; 0 -> +1 etc., the mean of the kind's two),
* trans_err_max (largest |e| of any single transition), dac_delay_ps (t_d after the clock source's
* falling edge), skew_ps (largest |t(dsp) - t(dsn)| at the switch nodes' mid-swing crossings),
* v0_kick_mv (largest excursion of V0 over the sequence from its steady value before it), idd_ua
* and irefp_ua (the DAC's mean VDD and VREFP current over the sequence). A wrong latch state prints
* nothing.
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
Vqh qhx 0 pwl(0 0 1500.0000n 0 1500.5000n {vdd} 1625.0000n {vdd} 1625.5000n 0 2750.0000n 0 2750.5000n {vdd} 2875.0000n {vdd} 2875.5000n 0 3125.0000n 0 3125.5000n {vdd} 3250.0000n {vdd} 3250.5000n 0 3875.0000n 0 3875.5000n {vdd} 4125.0000n {vdd} 4125.5000n 0)
Rqh qhx q_hi 5k
Vql qlx 0 pwl(0 0 2125.0000n 0 2125.5000n {vdd} 2250.0000n {vdd} 2250.5000n 0 2875.0000n 0 2875.5000n {vdd} 3125.0000n {vdd} 3125.5000n 0 3750.0000n 0 3750.5000n {vdd} 3875.0000n {vdd} 3875.5000n 0 4125.0000n 0 4125.5000n {vdd} 4250.0000n {vdd} 4250.5000n 0)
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
.tran 0.1n 4812.5000n 0 0.2n uic
.control
set num_threads=1
run
let vgc = (v(vgp) + v(vgn)) / 2
let rpv = (v(dsp) - v(vgp)) / i(vmp)
let rnv = (v(dsn) - v(vgn)) / i(vmn)
meas tran rpp avg rpv from=1667.5000n to=1687.5000n
meas tran rnn avg rnv from=1667.5000n to=1687.5000n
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
if u2 gt 0.5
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
if u4 lt 0.5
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
if d5 gt 0.5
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
if u8 gt 0.5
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
if d10 gt 0.5
  let ok = 0
end
meas tran u11 find v(up) at=2500.0000n
meas tran d11 find v(dn) at=2500.0000n
if u11 gt 0.5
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
meas tran u14 find v(up) at=2875.0000n
meas tran d14 find v(dn) at=2875.0000n
if u14 lt 0.5
  let ok = 0
end
if d14 gt 0.5
  let ok = 0
end
meas tran u15 find v(up) at=3000.0000n
meas tran d15 find v(dn) at=3000.0000n
if u15 gt 0.5
  let ok = 0
end
if d15 lt 0.5
  let ok = 0
end
meas tran u16 find v(up) at=3125.0000n
meas tran d16 find v(dn) at=3125.0000n
if u16 gt 0.5
  let ok = 0
end
if d16 lt 0.5
  let ok = 0
end
meas tran u17 find v(up) at=3250.0000n
meas tran d17 find v(dn) at=3250.0000n
if u17 lt 0.5
  let ok = 0
end
if d17 gt 0.5
  let ok = 0
end
meas tran u18 find v(up) at=3375.0000n
meas tran d18 find v(dn) at=3375.0000n
if u18 gt 0.5
  let ok = 0
end
if d18 gt 0.5
  let ok = 0
end
meas tran u19 find v(up) at=3500.0000n
meas tran d19 find v(dn) at=3500.0000n
if u19 gt 0.5
  let ok = 0
end
if d19 gt 0.5
  let ok = 0
end
meas tran u20 find v(up) at=3625.0000n
meas tran d20 find v(dn) at=3625.0000n
if u20 gt 0.5
  let ok = 0
end
if d20 gt 0.5
  let ok = 0
end
meas tran u21 find v(up) at=3750.0000n
meas tran d21 find v(dn) at=3750.0000n
if u21 gt 0.5
  let ok = 0
end
if d21 gt 0.5
  let ok = 0
end
meas tran u22 find v(up) at=3875.0000n
meas tran d22 find v(dn) at=3875.0000n
if u22 gt 0.5
  let ok = 0
end
if d22 lt 0.5
  let ok = 0
end
meas tran u23 find v(up) at=4000.0000n
meas tran d23 find v(dn) at=4000.0000n
if u23 lt 0.5
  let ok = 0
end
if d23 gt 0.5
  let ok = 0
end
meas tran u24 find v(up) at=4125.0000n
meas tran d24 find v(dn) at=4125.0000n
if u24 lt 0.5
  let ok = 0
end
if d24 gt 0.5
  let ok = 0
end
meas tran u25 find v(up) at=4250.0000n
meas tran d25 find v(dn) at=4250.0000n
if u25 gt 0.5
  let ok = 0
end
if d25 lt 0.5
  let ok = 0
end
meas tran u26 find v(up) at=4375.0000n
meas tran d26 find v(dn) at=4375.0000n
if u26 gt 0.5
  let ok = 0
end
if d26 gt 0.5
  let ok = 0
end
meas tran u27 find v(up) at=4500.0000n
meas tran d27 find v(dn) at=4500.0000n
if u27 gt 0.5
  let ok = 0
end
if d27 gt 0.5
  let ok = 0
end
meas tran u28 find v(up) at=4625.0000n
meas tran d28 find v(dn) at=4625.0000n
if u28 gt 0.5
  let ok = 0
end
if d28 gt 0.5
  let ok = 0
end
meas tran u29 find v(up) at=4750.0000n
meas tran d29 find v(dn) at=4750.0000n
if u29 gt 0.5
  let ok = 0
end
if d29 gt 0.5
  let ok = 0
end
meas tran ip0 avg ist from=1667.5000n to=1687.5000n
meas tran ip1 avg ist from=2917.5000n to=2937.5000n
meas tran ip2 avg ist from=3292.5000n to=3312.5000n
meas tran ip3 avg ist from=4167.5000n to=4187.5000n
let ips = (ip0 + ip1 + ip2 + ip3) / 4
meas tran im0 avg ist from=2292.5000n to=2312.5000n
meas tran im1 avg ist from=3167.5000n to=3187.5000n
meas tran im2 avg ist from=3917.5000n to=3937.5000n
meas tran im3 avg ist from=4292.5000n to=4312.5000n
let ims = (im0 + im1 + im2 + im3) / 4
meas tran iz0 avg ist from=1542.5000n to=1562.5000n
meas tran iz1 avg ist from=2167.5000n to=2187.5000n
meas tran iz2 avg ist from=2792.5000n to=2812.5000n
meas tran iz3 avg ist from=3792.5000n to=3812.5000n
meas tran iz4 avg ist from=4792.5000n to=4812.5000n
let izs = (iz0 + iz1 + iz2 + iz3 + iz4) / 5
let lev = (ips - ims) / 2
let tt = 125e-9
meas tran q0 integ ist from=1562.5000n to=1687.5000n
let z0 = (q0 - ips * 1.250000e-07) / (lev * tt)
let g0 = (ips - izs) / lev
meas tran q1 integ ist from=1687.5000n to=2187.5000n
let z1 = (q1 - izs * 5.000000e-07) / (lev * tt)
let g1 = (izs - ips) / lev
meas tran q2 integ ist from=2187.5000n to=2312.5000n
let z2 = (q2 - ims * 1.250000e-07) / (lev * tt)
let g2 = (ims - izs) / lev
meas tran q3 integ ist from=2312.5000n to=2812.5000n
let z3 = (q3 - izs * 5.000000e-07) / (lev * tt)
let g3 = (izs - ims) / lev
meas tran q4 integ ist from=2812.5000n to=2937.5000n
let z4 = (q4 - ips * 1.250000e-07) / (lev * tt)
let g4 = (ips - izs) / lev
meas tran q5 integ ist from=2937.5000n to=3187.5000n
let z5 = (q5 - ims * 2.500000e-07) / (lev * tt)
let g5 = (ims - ips) / lev
meas tran q6 integ ist from=3187.5000n to=3312.5000n
let z6 = (q6 - ips * 1.250000e-07) / (lev * tt)
let g6 = (ips - ims) / lev
meas tran q7 integ ist from=3312.5000n to=3812.5000n
let z7 = (q7 - izs * 5.000000e-07) / (lev * tt)
let g7 = (izs - ips) / lev
meas tran q8 integ ist from=3812.5000n to=3937.5000n
let z8 = (q8 - ims * 1.250000e-07) / (lev * tt)
let g8 = (ims - izs) / lev
meas tran q9 integ ist from=3937.5000n to=4187.5000n
let z9 = (q9 - ips * 2.500000e-07) / (lev * tt)
let g9 = (ips - ims) / lev
meas tran q10 integ ist from=4187.5000n to=4312.5000n
let z10 = (q10 - ims * 1.250000e-07) / (lev * tt)
let g10 = (ims - ips) / lev
meas tran q11 integ ist from=4312.5000n to=4812.5000n
let z11 = (q11 - izs * 5.000000e-07) / (lev * tt)
let g11 = (izs - ims) / lev
let tdn = -(z0 * g0 + z1 * g1 + z2 * g2 + z3 * g3 + z4 * g4 + z5 * g5 + z6 * g6 + z7 * g7 + z8 * g8 + z9 * g9 + z10 * g10 + z11 * g11) / (g0 * g0 + g1 * g1 + g2 * g2 + g3 * g3 + g4 * g4 + g5 * g5 + g6 * g6 + g7 * g7 + g8 * g8 + g9 * g9 + g10 * g10 + g11 * g11)
let e0 = z0 + g0 * tdn
let e1 = z1 + g1 * tdn
let e2 = z2 + g2 * tdn
let e3 = z3 + g3 * tdn
let e4 = z4 + g4 * tdn
let e5 = z5 + g5 * tdn
let e6 = z6 + g6 * tdn
let e7 = z7 + g7 * tdn
let e8 = z8 + g8 * tdn
let e9 = z9 + g9 * tdn
let e10 = z10 + g10 * tdn
let e11 = z11 + g11 * tdn
let e_0p = (e0 + e4) / 2
let e_0m = (e2 + e8) / 2
let e_p0 = (e1 + e7) / 2
let e_m0 = (e3 + e11) / 2
let e_pm = (e5 + e10) / 2
let e_mp = (e6 + e9) / 2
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
if abs(e8) gt emax
  let emax = abs(e8)
end
if abs(e9) gt emax
  let emax = abs(e9)
end
if abs(e10) gt emax
  let emax = abs(e10)
end
if abs(e11) gt emax
  let emax = abs(e11)
end
let dly = tdn * tt * 1e12
let skmax = 0
meas tran tp0 when v(dsp)=0.150 fall=1 td=1563.0000n
meas tran tn0 when v(dsn)=0.450 rise=1 td=1563.0000n
let sk0 = abs(tp0 - tn0) * 1e12
if sk0 gt skmax
  let skmax = sk0
end
meas tran tp1 when v(dsp)=0.150 rise=1 td=1688.0000n
meas tran tn1 when v(dsn)=0.450 fall=1 td=1688.0000n
let sk1 = abs(tp1 - tn1) * 1e12
if sk1 gt skmax
  let skmax = sk1
end
meas tran tp2 when v(dsp)=0.450 rise=1 td=2188.0000n
meas tran tn2 when v(dsn)=0.150 fall=1 td=2188.0000n
let sk2 = abs(tp2 - tn2) * 1e12
if sk2 gt skmax
  let skmax = sk2
end
meas tran tp3 when v(dsp)=0.450 fall=1 td=2313.0000n
meas tran tn3 when v(dsn)=0.150 rise=1 td=2313.0000n
let sk3 = abs(tp3 - tn3) * 1e12
if sk3 gt skmax
  let skmax = sk3
end
meas tran tp4 when v(dsp)=0.150 fall=1 td=2813.0000n
meas tran tn4 when v(dsn)=0.450 rise=1 td=2813.0000n
let sk4 = abs(tp4 - tn4) * 1e12
if sk4 gt skmax
  let skmax = sk4
end
meas tran tp5 when v(dsp)=0.300 rise=1 td=2938.0000n
meas tran tn5 when v(dsn)=0.300 fall=1 td=2938.0000n
let sk5 = abs(tp5 - tn5) * 1e12
if sk5 gt skmax
  let skmax = sk5
end
meas tran tp6 when v(dsp)=0.300 fall=1 td=3188.0000n
meas tran tn6 when v(dsn)=0.300 rise=1 td=3188.0000n
let sk6 = abs(tp6 - tn6) * 1e12
if sk6 gt skmax
  let skmax = sk6
end
meas tran tp7 when v(dsp)=0.150 rise=1 td=3313.0000n
meas tran tn7 when v(dsn)=0.450 fall=1 td=3313.0000n
let sk7 = abs(tp7 - tn7) * 1e12
if sk7 gt skmax
  let skmax = sk7
end
meas tran tp8 when v(dsp)=0.450 rise=1 td=3813.0000n
meas tran tn8 when v(dsn)=0.150 fall=1 td=3813.0000n
let sk8 = abs(tp8 - tn8) * 1e12
if sk8 gt skmax
  let skmax = sk8
end
meas tran tp9 when v(dsp)=0.300 fall=1 td=3938.0000n
meas tran tn9 when v(dsn)=0.300 rise=1 td=3938.0000n
let sk9 = abs(tp9 - tn9) * 1e12
if sk9 gt skmax
  let skmax = sk9
end
meas tran tp10 when v(dsp)=0.300 rise=1 td=4188.0000n
meas tran tn10 when v(dsn)=0.300 fall=1 td=4188.0000n
let sk10 = abs(tp10 - tn10) * 1e12
if sk10 gt skmax
  let skmax = sk10
end
meas tran tp11 when v(dsp)=0.450 fall=1 td=4313.0000n
meas tran tn11 when v(dsn)=0.150 rise=1 td=4313.0000n
let sk11 = abs(tp11 - tn11) * 1e12
if sk11 gt skmax
  let skmax = sk11
end
meas tran v0r avg v(xd.v0) from=962.5000n to=1062.5000n
meas tran v0hi max v(xd.v0) from=1062.5000n to=4812.5000n
meas tran v0lo min v(xd.v0) from=1062.5000n to=4812.5000n
let kick = v0hi - v0r
if v0r - v0lo gt kick
  let kick = v0r - v0lo
end
let kickmv = kick * 1000
meas tran iddm avg i(vddd) from=1062.5000n to=4812.5000n
meas tran irpm avg i(vrp) from=1062.5000n to=4812.5000n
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

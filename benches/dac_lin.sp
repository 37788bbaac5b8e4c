LOISA dac_lin: DAC zero level against the midpoint of +1 and -1, INT1 integrating as the load
* Powered up from all-zero (uic, 20 ns supply ramp, EN at 100 ns) as the converter bench is. int1
* is in reset until 600 ns and then integrates (rst low); its virtual grounds' common mode is set by
* the real DC paths (R_in, R_dac) at vgcm, the worst CM the converter's virtual grounds reach while
* the zero level counts (first half of c1, c32): 0.394 V, seen at fast in the converter's transient
* (clean-clone CI of 25b44a2); the input CM is moved to put it there. A
* slow differential-only servo outside the IP (fixture) holds int1's DC point (equal and opposite
* currents into vgp and vgn: no CM, and the DAC's currents do not pass it). The DAC latch is driven through its own inputs (q_hi, q_lo through
* 5 kOhm, the clock through 50 ohm, 0.5 ns edges) into v = +1 from the falling edge at 1.0625 us,
* v = -1 from 1.1875 us, +1 from 1.4375 us, v = 0 from 1.5625 us. The differential current into vgp/vgn is read through
* 0 V sources in series between dac.vgp/vgn and int1.vgp/vgn, averaged over the last 20 ns of each
* state and referred to an ideal differential virtual ground (see below); zero_err_ppm = 1e6 * (I0 - (I+ + I-)/2) / ((I+ - I-)/2). The latch state (up, dn) is
* checked in each window: a wrong state prints nothing. Also printed, not judged: each
* state's P-side switch resistance (ron_n, ron_p, ron_z), V0 and the virtual grounds' CM in each
* window (the zero error is about (V0 - vg CM in v = 0, less the same at +-1) x R_dac's P/N mismatch,
* plus int1's offset x (zero-state minus +-1 path resistance)).
.param vgcm = 0.394
* input CM that puts the virtual grounds at vgcm with the DAC's paths at 0.3 V (R_in = 1.5 R_dac)
.param vicm = {vgcm + 1.5 * (vgcm - 0.3)}
Vdd vdd 0 pwl(0 0 20n {vdd})
Vrp vrpx 0 pwl(0 0 20n 0.6)
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 pwl(0 0 20n {vicm})
Rip vipx vinp 10
Vin vinx 0 pwl(0 0 20n {vicm})
Rin vinx vinn 10
* 8 MHz clock from 100 ns, falling edges at 62.5 ns + k * 125 ns
Vck ckx 0 pulse(0 {vdd} 125n 0.5n 0.5n 62n 125n)
Rck ckx clk 50
* q_hi high in 1.0 .. 1.125 us and 1.375 .. 1.5 us, q_lo high in 1.125 .. 1.375 us (as the quantizer's
* latches would be): v = +1 (T), -1 (2T), +1 (T), 0, so the +1 and -1 windows end at equal and
* opposite int1 outputs (+-0.32 V) and the op-amp's finite gain cancels in the midpoint
Vqh qhx 0 pwl(0 0 1.0u 0 1.0005u {vdd} 1.125u {vdd} 1.1255u 0 1.375u 0 1.3755u {vdd} 1.5u {vdd} 1.5005u 0)
Rqh qhx q_hi 5k
Vql qlx 0 pwl(0 0 1.125u 0 1.1255u {vdd} 1.375u {vdd} 1.3755u 0)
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
Xd q_hi q_lo dz clk vrefp vrefn vgpd vgnd dsp dsn up dn en vdd 0 dac
Vmp vgpd vgp 0
Vmn vgnd vgn 0
* differential servo (fixture): 20 uS from the output difference, equal and opposite into vgp/vgn,
* on only while rst is low (in reset the op-amp holds the outputs); with C1 (14 pF) it pulls the
* output difference back in ~0.7 us, slow against a period, and holds int1's DC point against its
* offset. (1 mS, fast enough to settle in a period, was unstable: C1 carries the servo's current
* straight to the outputs above the op-amp's bandwidth.)
Bsvp vgp 0 i = {20u} * v(outp, outn) * (v(rst) < 0.5 ? 1 : 0)
Bsvn 0 vgn i = {20u} * v(outp, outn) * (v(rst) < 0.5 ? 1 : 0)
.tran 0.2n 1.6875u 0 2n uic
.control
set num_threads=1
run
let vgc = (v(vgp) + v(vgn)) / 2
let rp = (v(dsp) - v(vgp)) / i(vmp)
let rn = (v(dsn) - v(vgn)) / i(vmn)
* window averages: +1 (a), -1 (b), 0 (z)
meas tran ipa avg i(vmp) from=1.1675u to=1.1875u
meas tran ina avg i(vmn) from=1.1675u to=1.1875u
meas tran vpa avg v(vgp) from=1.1675u to=1.1875u
meas tran vna avg v(vgn) from=1.1675u to=1.1875u
meas tran rpa avg rp from=1.1675u to=1.1875u
meas tran rna avg rn from=1.1675u to=1.1875u
meas tran ipb avg i(vmp) from=1.4175u to=1.4375u
meas tran inb avg i(vmn) from=1.4175u to=1.4375u
meas tran vpb avg v(vgp) from=1.4175u to=1.4375u
meas tran vnb avg v(vgn) from=1.4175u to=1.4375u
meas tran rpb avg rp from=1.4175u to=1.4375u
meas tran rnb avg rn from=1.4175u to=1.4375u
meas tran ipz avg i(vmp) from=1.6675u to=1.6875u
meas tran inz avg i(vmn) from=1.6675u to=1.6875u
meas tran vpz avg v(vgp) from=1.6675u to=1.6875u
meas tran vnz avg v(vgn) from=1.6675u to=1.6875u
meas tran vgcz avg vgc from=1.6675u to=1.6875u
* diagnostics, not judged (header)
let rsw = (v(vrefn) - v(dsp)) / i(vmp)
let rswp = (v(vrefp) - v(dsp)) / i(vmp)
let rswz = (v(xd.v0) - v(dsp)) / i(vmp)
meas tran ron_n avg rsw from=1.1675u to=1.1875u
meas tran ron_p avg rswp from=1.4175u to=1.4375u
meas tran ron_z avg rswz from=1.6675u to=1.6875u
meas tran v0a avg v(xd.v0) from=1.1675u to=1.1875u
meas tran v0b avg v(xd.v0) from=1.4175u to=1.4375u
meas tran v0z avg v(xd.v0) from=1.6675u to=1.6875u
meas tran v0max max v(xd.v0) from=1.5625u to=1.6875u
meas tran v0min min v(xd.v0) from=1.5625u to=1.6875u
meas tran vgca avg vgc from=1.1675u to=1.1875u
meas tran vgcb avg vgc from=1.4175u to=1.4375u
meas tran vgcmax max vgc from=1.5625u to=1.6875u
meas tran upp find v(up) at=1.18u
meas tran dnp find v(dn) at=1.18u
meas tran upm find v(up) at=1.43u
meas tran dnm find v(dn) at=1.43u
meas tran upz find v(up) at=1.68u
meas tran dnz find v(dn) at=1.68u
meas tran upz0 find v(up) at=1.05u
meas tran dnz0 find v(dn) at=1.05u
let vh = 0.5
let ok = 1
if upp lt vh
  let ok = 0
end
if dnp gt vh
  let ok = 0
end
if upm gt vh
  let ok = 0
end
if dnm lt vh
  let ok = 0
end
if upz gt vh
  let ok = 0
end
if dnz gt vh
  let ok = 0
end
if upz0 gt vh
  let ok = 0
end
if dnz0 gt vh
  let ok = 0
end
* each side's current referred to an ideal differential virtual ground (vgp = vgn = their mean):
* int1's virtual grounds differ by ~6 mV while its output ramps (slope / op-amp bandwidth), which is
* int1's linear error, not the DAC's; the path resistance of each side is taken from the +-1 states
let rpm = (rpa + rpb) / 2
let rnm = (rna + rnb) / 2
let ipl = (ipa + (vpa - vna) / 2 / rpa) - (ina + (vna - vpa) / 2 / rna)
let iml = (ipb + (vpb - vnb) / 2 / rpb) - (inb + (vnb - vpb) / 2 / rnb)
let izl = (ipz + (vpz - vnz) / 2 / rpm) - (inz + (vnz - vpz) / 2 / rnm)
let lev = (ipl - iml) / 2
let zero_err_ppm = 1e6 * (izl - (ipl + iml) / 2) / lev
let level_ua = abs(lev) * 1e6
if ok gt 0.5
  echo "zero_err_ppm = $&zero_err_ppm"
  echo "level_ua = $&level_ua"
  echo "vgcm_v = $&vgcz"
else
  echo "DAC latch in a wrong state (up, dn): no figures"
end
.endc
.end

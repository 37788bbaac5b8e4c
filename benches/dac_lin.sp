LOISA dac_lin: DAC zero level against the midpoint of +1 and -1, INT1 as the load
* One transient a sample: int1 is held in reset (rst = 1), so its op-amp holds its virtual grounds;
* the bias cell feeds its 10 uA. The DAC latch is driven through its own inputs (q_hi, q_lo through
* 5 kOhm, the clock through 50 ohm) into three states, each held for one period:
*   v = +1 from the falling edge at 1.0625 us, v = -1 from 1.1875 us, v = 0 from 1.3125 us.
* The differential current the DAC injects into vgp/vgn is read through 0 V sources in series
* between dac.vgp/vgn and int1.vgp/vgn, averaged over the last 20 ns of each state;
* zero_err_ppm = 1e6 * (I0 - (I+ + I-)/2) / ((I+ - I-)/2). int1's offset and its inputs' current
* do not pass these sources, so only the DAC's own mismatch (R_dac, switches, V0) remains.
Vdd vdd 0 {vdd}
Vrp vrpx 0 0.6
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 0.3
Rip vipx vinp 10
Vin vinx 0 0.3
Rin vinx vinn 10
* 8 MHz clock, falling edges at 62.5 ns + k * 125 ns
Vck ckx 0 pulse(0 {vdd} 0 0.5n 0.5n 62n 125n)
Rck ckx clk 50
* q_hi high in 1.0 .. 1.125 us, q_lo high in 1.125 .. 1.25 us (as the quantizer's latches would be)
Vqh qhx 0 pwl(0 0 1.0n 0 1.0005u 0 1.001u {vdd} 1.125u {vdd} 1.1255u 0)
Rqh qhx q_hi 5k
Vql qlx 0 pwl(0 0 1.125u 0 1.1255u {vdd} 1.25u {vdd} 1.2505u 0)
Rql qlx q_lo 5k
Vdz dzx 0 0
Rdz dzx dz 5k
Ven enx 0 {vdd}
Ren enx en 50
* int1 in reset, trim at its nominal word (ctrim = 3)
Vrst rstx 0 {vdd}
Rrst rstx rst 5k
Vt1 t1 0 {vdd}
Xbias en ib1 ib2 vdd 0 bias
Xi1 vinp vinn vgp vgn outp outn outp outn rst 0 t1 t1 en ib1 vdd 0 int1
* the second bias output into a diode-like load (int2 is not here)
Rib2 ib2 0 20k
Xd q_hi q_lo dz clk vrefp vrefn vgpd vgnd dsp dsn up dn en vdd 0 dac
Vmp vgpd vgp 0
Vmn vgnd vgn 0
.tran 0.2n 1.4375u
.control
run
let idiff = i(vmp) - i(vmn)
meas tran ipl avg idiff from=1.1675u to=1.1875u
meas tran iml avg idiff from=1.2925u to=1.3125u
meas tran izl avg idiff from=1.4175u to=1.4375u
let lev = (ipl - iml) / 2
let zero_err_ppm = 1e6 * (izl - (ipl + iml) / 2) / lev
let level_ua = abs(lev) * 1e6
print zero_err_ppm level_ua
.endc
.end

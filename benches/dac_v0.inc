* The DAC's state check of the stability benches (int1_stb, int2_stb), included right after the deck's
* .control block that runs the operating point (plot op1), before benches/loopgain.inc: the DAC must be
* at v = 0 (up = dn = 0, dsp = dsn = V0, the V0 boosters' gate g_zb high). Sets dacok in plot op1
* (1 or 0) and prints dac_v0_v.
.control
let dacok = 1
let upv = op1.v(up)
let dnv = op1.v(dn)
let dsd = abs(op1.v(dsp)-op1.v(dsn))
if upv gt 0.3
  let dacok = 0
end
if dnv gt 0.3
  let dacok = 0
end
if dsd gt 0.01
  let dacok = 0
end
let dv0 = abs(op1.v(dsp)-op1.v(xd.v0))
if dv0 gt 0.01
  let dacok = 0
end
let gzb = op1.v(xd.g_zb) - op1.v(vdd) / 2
if gzb lt 0
  let dacok = 0
end
let v0d = op1.v(dsp)
echo "dac_v0_v = $&v0d"
if dacok lt 0.5
  echo "dac not at v = 0"
end
.endc

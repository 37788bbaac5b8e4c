* A0 at the ends of an op-amp's output swing, shared by int1_stb and int2_stb: DC sweeps of the
* differential servo's target v(vsw) from 0 to +-swing (a set variable the deck gives before this
* include), each point starting from the last (operating points computed afresh away from 0 did not
* converge at slow/-40 C), and A0 = d(out)/d(vgp - vgn) by central difference at the end (at 0 this
* matched the AC a0_db within 0.01 dB, slow/-40 C). A figure whose swing missed its target by 5 mV is
* not printed. Prints a0_swing_hi_db (at +swing) and a0_swing_lo_db (at -swing).
.control
let swv = $swing
let sw_hi = swv + 0.005
let sw_lo = -swv - 0.005
* set variables outlive the plot that each analysis makes (vectors do not)
set swhi = $&sw_hi
set swlo = $&sw_lo
dc vsw 0 $swhi 0.005
let wo = v(op) - v(on)
let vgd = v(vgp) - v(vgn)
let n = length(wo)
let woe = wo[n-2]
let a0s = db((wo[n-1]-wo[n-3])/(vgd[n-1]-vgd[n-3]))
if abs(woe - $swing) lt 0.005
  echo "a0_swing_hi_db = $&a0s"
end
dc vsw 0 $swlo -0.005
let wo = v(op) - v(on)
let vgd = v(vgp) - v(vgn)
let n = length(wo)
let woe = wo[n-2]
let a0s = db((wo[n-1]-wo[n-3])/(vgd[n-1]-vgd[n-3]))
if abs(woe + $swing) lt 0.005
  echo "a0_swing_lo_db = $&a0s"
end
.endc

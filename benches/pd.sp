LOISA pd: supply current with EN low, the whole converter with the logic's footer
* EN is held low; CLK keeps running at the pin (the chip's clock does not stop), the inputs
* sit at mid-scale and the references are on. The current is averaged from a transient (a
* failed operating point would silently leave latches undecided), over the last microsecond.
.include ../spice/loisa.sp
.include logic_standin.sp
Vdd vdd 0 {vdd}
Vrp vrpx 0 0.6
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 0.3
Rip vipx vinp 10
Vin vinx 0 0.3
Rin vinx vinn 10
Vck ckx 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 62n 125n)
Rck ckx clkin 50
Ven enx 0 0
Ren enx en 50
Vst stx 0 0
Rst stx start 50
* trim words at their nominal values (ctrim = 3, gain = 256)
Vhi hi 0 {vdd}
Xadc vinp vinn vrefp vrefn clkin en start 0 hi hi
+ 0 hi 0 0 0 0 0 0 0 0
+ d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy busy ovr vdd 0 loisa
.tran 1n 2u
.control
run
meas tran ivdd avg i(vdd) from=1u to=2u
let ivdd_ua = -ivdd*1e6
echo "ivdd_ua = $&ivdd_ua"
meas tran ilk avg i(v.xadc.xlgc.vlk) from=1u to=2u
let footer_ua = ilk*1e6
echo "footer_ua = $&footer_ua"
meas tran vdrdy max v(drdy) from=1u to=2u
echo "drdy_max_v = $&vdrdy"
.endc
.end

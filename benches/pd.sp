LOISA pd: current with EN low from every pin the chip drives, the whole converter with the logic's footer
* EN is held low; CLK keeps running at the pin (the chip's clock does not stop), the references are
* on and the input sits at +full scale (VINP 0.6 V, VINN 0 V), the worst case for the input paths.
* Each pin's current is averaged from a transient (a failed operating point would silently leave
* latches undecided), over the last microsecond. Prints ipd_ua (the row's figure: VDD, VREFP, VREFN,
* VINP and VINN, each pin's magnitude summed), each pin's own current, ivdd_ua and footer_ua.
.include ../spice/loisa.sp
.include logic_standin.sp
Vdd vdd 0 {vdd}
Vrp vrpx 0 0.6
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 0.6
Rip vipx vinp 10
Vin vinx 0 0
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
set num_threads=1
run
meas tran ivdd avg i(vdd) from=1u to=2u
meas tran irp avg i(vrp) from=1u to=2u
meas tran irn avg i(vrn) from=1u to=2u
meas tran iip avg i(vip) from=1u to=2u
meas tran iin avg i(vin) from=1u to=2u
let ivdd_ua = -ivdd*1e6
let ivrefp_ua = -irp*1e6
let ivrefn_ua = -irn*1e6
let ivinp_ua = -iip*1e6
let ivinn_ua = -iin*1e6
let ipd_ua = abs(ivdd_ua) + abs(ivrefp_ua) + abs(ivrefn_ua) + abs(ivinp_ua) + abs(ivinn_ua)
echo "ipd_ua = $&ipd_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ivrefp_ua = $&ivrefp_ua"
echo "ivrefn_ua = $&ivrefn_ua"
echo "ivinp_ua = $&ivinp_ua"
echo "ivinn_ua = $&ivinn_ua"
meas tran ilk avg i(v.xadc.xlgc.vlk) from=1u to=2u
let footer_ua = ilk*1e6
echo "footer_ua = $&footer_ua"
meas tran vdrdy max v(drdy) from=1u to=2u
echo "drdy_max_v = $&vdrdy"
.endc
.end

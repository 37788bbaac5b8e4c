* Shared loop-gain script of the stability benches (int1_stb, int2_stb), included after the deck's
* own .control block, which runs one operating point (plot op1) and sets dacok in it. The deck provides: the op-amp's outputs op/on and virtual grounds vgp/vgn;
* the input sources vip/vin (AC 0); Tian's injection at the break, voltage sources vtp (fp to op) and
* vtn (fn to on) and current sources itp/itn into op/on (AC 0).
* Prints a0_db, ugf_mhz, pm_deg, cm_ugf_mhz, cm_pm_deg; a figure that was not found or
* whose neighbours were not in the bench's state is not printed, so its row fails.
* a0_db: |v(op,on)/v(vgp,vgn)| at 1 Hz. Tian: Tv = -v(x)/v(y) (x = op-amp side op/on, y = C side
* fp/fn), Ti = i(x)/i(y), T = (Tv*Ti - 1)/(Tv + Ti + 2), differential and common mode.
.control
* run 1 (ac1): a0
alter vip acmag = 0.5
alter vin acmag = 0.5
alter vin acphase = 180
ac dec 40 1 10g
alter vip acmag = 0
alter vin acmag = 0
* run 2 (ac2): dm voltage injection
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
ac dec 40 1 10g
alter vtp acmag = 0
alter vtn acmag = 0
* run 3 (ac3): dm current injection
alter itp acmag = 0.5
alter itn acmag = 0.5
alter itn acphase = 180
ac dec 40 1 10g
alter itp acmag = 0
alter itn acmag = 0
* run 4 (ac4): cm voltage injection
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 0
ac dec 40 1 10g
alter vtp acmag = 0
alter vtn acmag = 0
* run 5 (ac5): cm current injection
alter itp acmag = 0.5
alter itn acmag = 0.5
alter itn acphase = 0
ac dec 40 1 10g

let fr = real(ac5.frequency)
let a0v = db((ac1.v(op)-ac1.v(on))/(ac1.v(vgp)-ac1.v(vgn)))
let a0 = a0v[0]
* differential
let tv = -(ac2.v(op)-ac2.v(on))/(ac2.v(fp)-ac2.v(fn))
let iy = -(ac3.i(vtp)-ac3.i(vtn))
let ti = (1 - iy)/iy
let tdm = (tv*ti - 1)/(tv + ti + 2)
* common mode
let tvc = -(ac4.v(op)+ac4.v(on))/(ac4.v(fp)+ac4.v(fn))
let iyc = -(ac5.i(vtp)+ac5.i(vtn))
let tic = (1 - iyc)/iyc
let tcm = (tvc*tic - 1)/(tvc + tic + 2)

* upper 0 dB crossing: the highest-frequency fall of |T| through 0 dB
let n = length(fr)
let tmag = db(tdm)
let tph = cph(tdm)*180/pi
let ugf = -1
let pm = -999
let k = n - 1
while k gt 0
  if tmag[k-1] ge 0
    if tmag[k] lt 0
      let fc = tmag[k-1]/(tmag[k-1]-tmag[k])
      let ugf = fr[k-1]*(fr[k]/fr[k-1])^fc
      let pm = 180 + tph[k-1] + fc*(tph[k]-tph[k-1])
      break
    end
  end
  let k = k - 1
end
let cmag = db(tcm)
let cph1 = cph(tcm)*180/pi
let cugf = -1
let cpm = -999
let k = n - 1
while k gt 0
  if cmag[k-1] ge 0
    if cmag[k] lt 0
      let fc = cmag[k-1]/(cmag[k-1]-cmag[k])
      let cugf = fr[k-1]*(fr[k]/fr[k-1])^fc
      let cpm = 180 + cph1[k-1] + fc*(cph1[k]-cph1[k-1])
      break
    end
  end
  let k = k - 1
end
* phase margin into (-180, 180]
while pm gt 180
  let pm = pm - 360
end
while pm le -180
  let pm = pm + 360
end
while cpm gt 180
  let cpm = cpm - 360
end
while cpm le -180
  let cpm = cpm + 360
end

* the deck's operating point (plot op1) holds dacok: 1 when its neighbours were in the state that
* the bench needs (benches/dac_v0.inc for the DAC at v = 0); otherwise no figure is printed
let dacok = op1.dacok
if dacok lt 0.5
  echo "neighbours not in the bench's state: no figures"
  let a0 = -1000
  let ugf = -1
  let cugf = -1
end
if a0 gt -100
  echo "a0_db = $&a0"
end
if ugf gt 0
  let ugfm = ugf/1e6
  echo "ugf_mhz = $&ugfm"
  echo "pm_deg = $&pm"
end
if cugf gt 0
  let cugfm = cugf/1e6
  echo "cm_ugf_mhz = $&cugfm"
  echo "cm_pm_deg = $&cpm"
end
alter itp acmag = 0
alter itn acmag = 0
alter vin acphase = 0
.endc

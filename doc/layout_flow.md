# Drawing, checking and extracting a block on this machine

How the first integrator is drawn (`make core`; first cut: everything but op-amp 1, in the
sub-cell `int1_part`, checked against `layout/int1_part.sp` by `layout/int1_part.toml`). Each
step below was run on a throw-away test cell of one NMOS, one two-finger PMOS, one rppd and one cap_cmim (not
committed: it is no part of the product); with its own configuration of kind `analog`,
`signoff run` ended SIGNOFF PASS (DRC clean, LVS match, capacitance extraction, a row
simulated on the extracted netlist at tt, slow and fast). Times are for that small cell.

## Steps

1. **Draw** with a Magic Tcl script, in batch (about 1.5 s):
   `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc int1.tcl`.
   The script deletes its `mag/` folder first (Magic would otherwise load the last run's
   `.mag` and pile shapes up), places the kit's generators, paints straight wires and vias,
   labels the ports, runs Magic's own DRC (it reached zero before KLayout's deck found
   nothing) and writes the GDS.
2. **Add EXTBlock** (111/0) over every rppd body and its poly heads, grown 0.18 um
   (rule Rppd.d), with KLayout's Python module (`$PYTHON_EXE`). Without it LVS reports the
   resistor as no device ("rppd: 0 in the layout, 1 in the schematic"), while DRC passes:
   the configuration's layout must be the fixed GDS, not the `.mag` or Magic's raw GDS.
3. **Sign off**: `signoff run signoff/int1.toml -j 2` runs DRC (three single-thread KLayout
   runs), LVS (Magic and netgen), extraction and the rows; `--only drawn` runs the drawn
   checks alone. `signoff extract CONFIG CELL --to DIR` writes the flat extracted netlist with
   the schematic's port order and net names, plus coupling capacitors.
4. **Configuration**: `signoff/int1.toml` is of kind `analog` and cannot include
   `signoff/loisa.limits.toml` (that file sets kind `models`: "kind is already set, to
   another value, by an included file"); its limits are its own.

## Generators (parameters in um; the cell's lower-left lands at the box's lower-left)

    box values 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_nmos xn w 2 l 0.5 nf 1 m 1 topc 1 botc 0
    magic::gencell sg13g2::sg13_lv_pmos xp w 2 l 1 nf 2 m 1 topc 0 botc 1   ;# w is per finger: SPICE w=4u ng=2
    magic::gencell sg13g2::rppd xr w 1 l 10 m 1 nx 1 bar 0                 ;# its p+ guard ring (label B) is the body: tie to vss
    magic::gencell sg13g2::cap_cmim xc w 10 l 10 nx 1 ny 1                 ;# no guard (guard 1 makes a cap_rfcmim)

- MOS: source and drain strips come with metal1, metal2 and via1; the fingers' gates are not
  joined by the generator; `topc`/`botc` choose the gate contacts (an unused gate pad breaks
  metal2's minimum area). `botc 0` moves the whole device by 0.19 um: find terminals from the
  generator's own labels (D, S, G, D0, S1, G0, R1, R2, B, C1, C2), not from fixed offsets.
- rppd: its ends R1 and R2 are metal1 and metal2 pads inside the guard ring.
- cap_cmim: the bottom plate C2 is Metal5 (the cell's size), the top plate C1 TopMetal1
  (Magic `m6`), inset 0.8 um, with no tabs: reach C1 through TopVia1 (`via5`) from a Metal5
  island, C2 through a Metal5 extension and a via1 to via4 stack. A TopMetal1 strip that meets
  the plate must be flush with its edge (TM1.a notch).
- Taps: `psc` inside `psd` for the substrate, `nsc` inside `nsd` inside painted `nwell`.
- Labels: `label NAME c LAYER; port make N` on metal1 to metal3 matched in LVS.

## DRC and LVS errors met, with their fixes

- `box position` before the first generator: "the box is in cell ..., not in the edit cell".
  Use `box values`.
- Via enclosure (V2.c1, V3.c1, V4.c1, M2.c1, M3.c1): metal 0.045 um past the via on two
  opposite sides; metal1 0.005 um around via1.
- Metal2 minimum area 0.144 um^2: larger landings; drop unused gate contacts.
- LVS "port vdd lacks 1 sg13_lv_pmos body; unmatched nets of the layout: well@...": a gap
  in metal1 between the n-well tap and its via landing.

## Met drawing int1 (first cut)

- cap_cmim: the generator clamps w and l to 30 um unless given `wmax`/`lmax` (it only prints
  "Capacitor width must be <= 30.0"). The kit's rule values set MIM.g to 5625 um^2 (a 75 um
  square), which the KLayout deck does not check, so C1's 86.36 um square is drawn as 4 parallel
  43.18 um units; LVS merges parallel caps by area (two 20 um squares match one 28.284 um square).
- rppd: the cell's lower-left is 0.46 um left of and below the box (its guard ring); its ends R1,
  R2 are 16.36 um above and below its centre.
- MOS with nf > 1 at l = 0.13 um: the generator's gate pads are 0.08 um apart on Metal1 (M1.b);
  a Metal1 bar over them (and the Metal2 bar that joins the gates) clears it.
- Small gates: `viasrc 0 viadrn 0 viagate 0` leaves contacts on Metal1 only, with no Metal2
  islands under the minimum area; the script adds its own vias where a wire needs one.
- `magic::gencell` with an instance name already used leaves one instance of the two, at the first
  place: LVS then lacks devices ("sg13_lv_nmos: 19 in the layout, 22 in the schematic"). Keep every
  instance name unique (a NOR's column "xgt2" + "b" met the inverter "xgt2b").
- Two `gds write` in one Magic session: the second file lost the pSD over the rppd bodies (KLayout
  EXTB.c, EXTBlock to pSD 0.31 um, at every resistor). Write one GDS a session (the top cell) and
  cut sub-cells out of it with KLayout (`layout/fix_gds.py IN OUT CELL`).
- A TopMetal1 sheet over a 2x2 array of MIM units, flush with the outer plates' edges and across
  the 2.4 um gaps, and tabs flush with a plate's edge, pass the deck.
- Shorted dummies (both plates on one net, rppd with all three ends on vss) drop out of LVS.
- Extracted (C only) first cut: each C1 bottom plate (fbp/fbn, op-amp 1's outputs) has 113 fF to
  the substrate, each virtual ground 32 fF (the schematic holds 20 fF on vg and nothing on fb).
  MIM dummies tied to the bottom plate added 27.5 fF to each output: they are on vss. With the
  drawn part extracted around the schematic op-amp (scratch runs, fast, 105 C, no mismatch), the
  phase margin fell by 1.0 to 1.2 deg: int1_stb 68.4 to 67.2 deg (op-amp of 5e0bfb0), and a scratch
  bench of int1 alone with a guessed 0.5 pF load a side (not committed) 55.9 to 54.9 deg (op-amp of
  4caaa91).

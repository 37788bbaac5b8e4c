# Drawing, checking and extracting a block on this machine

How the first integrator is drawn (`make core`): `layout/int1.tcl` draws the sub-cells `int1_part`
(R_in, C1, trim bank, switches, enable and trim gates) and `int1_oa` (op-amp 1) and joins them in
the top cell `int1`; `make gds` writes build/lay/int1.gds, and `signoff/int1.toml` runs DRC, LVS of
the whole int1 against `spice/int1.sp` (DRC clean, LVS match, 117 devices and 60 nets after
merging), capacitance extraction and int1's row on the extracted netlist; every bench of
`signoff/loisa.toml` simulates int1 extracted. Each step below was first run on a throw-away test cell of one NMOS, one two-finger
PMOS, one rppd and one cap_cmim (not
committed: it is no part of the product); with its own configuration of kind `analog`,
`signoff run` ended SIGNOFF PASS (DRC clean, LVS match, capacitance extraction, a row
simulated on the extracted netlist at tt, slow and fast). Times are for that small cell; for int1,
Magic takes about 10 s, DRC 25 s, LVS 7 s, extraction 6 s.

## Steps

1. **Draw** with a Magic Tcl script, in batch (about 1.5 s):
   `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc int1.tcl`.
   The script deletes its `mag/` folder first (Magic would otherwise load the last run's
   `.mag` and pile shapes up), places the kit's generators, paints straight wires and vias,
   labels the ports, runs Magic's own DRC (it reached zero before KLayout's deck found
   nothing) and writes the GDS.
2. **Add EXTBlock** (111/0) over every rppd and rhigh body and its poly heads, grown 0.18 um
   (rule Rppd.d), and nSD (7/0) over each rhigh the same way, with KLayout's Python module
   (`$PYTHON_EXE`, `layout/fix_gds.py`). Without it LVS reports the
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

## Met drawing int1_part (R_in, C1, trim bank, switches, gates)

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
- Extracted (C only) before op-amp 1 was drawn: each C1 bottom plate (fbp/fbn, op-amp 1's outputs) has 113 fF to
  the substrate, each virtual ground 32 fF (the schematic holds 20 fF on vg and nothing on fb).
  MIM dummies tied to the bottom plate added 27.5 fF to each output: they are on vss. With the
  drawn part extracted around the schematic op-amp (scratch runs, fast, 105 C, no mismatch), the
  phase margin fell by 1.0 to 1.2 deg: int1_stb 68.4 to 67.2 deg (op-amp of 5e0bfb0), and a scratch
  bench of int1 alone with a guessed 0.5 pF load a side (not committed) 55.9 to 54.9 deg (op-amp of
  4caaa91).

## Op-amp 1 (int1_oa)

Floorplan: under int1_part (its top edge at y = 0), x = 0 the axis; each pair that must match is a P
device at x < 0 and its N twin at the mirror place (the two halves of a shared device, XM0 and XMC0,
likewise). Devices with `m` are fingers of one generator device (netgen merges them; 4 x 7.5 um
fingers match w = 30 um). Four rows, top to bottom:

    row 1  XM1PA XM1NA | XM1NB XM1PB (common-centroid quad, one tail), outwards XM0 halves, XM7, XM6,
           XM2 (16 fingers of 16 um); XMH (P half, 4 fingers of 30 um: narrow fingers leak), XMF3 and XMF5 (N half)
    row 2  XM5, XM8 (6 fingers of 10u/5u), XM3, XM4 (28 fingers)
    row 3  XMC1 | XMC2, XMC5 | XMC6, XMC3 | XMC4, XMC0 halves, XMOP | XMON; NMOS bias, clamps (P
           half), PMOS bias (N half)
    row 4  passives: Cc, Rz, the sense caps and the rhigh sense resistors (5 series units of 27 um);
           XCR, XRR1 (2 units of 29.18 um), XRR2 (N half)

The sizes the CM loop may still change (CS_W, RS_L and RS_N, CR_W, CC_W, RZ_L) are one line each
at the top of the script's int1_oa section; rows are lists of entries (one line a device or a
mirrored pair), so a device's size is a one-line edit too.

Wiring: a MOS's drain bar (Metal3 over via2 on its even strips) and its gate (the generator's Metal1
bar, out to a via stack on its right; mirrored in the N half) go up on Metal3 to the channel above its row; its sources
(odd strips, Metal2 down to a bar) and its tap go down on Metal2 to the channel below. In a channel
each net has one Metal4 track (a P/N pair of side nets, such as xp and xn, shares one, each half on
its side: the script checks that they do not meet); tracks of one net in several channels are joined
by one Metal5 spine (3 um from any other spine, 2 um from a MIM's tabs). The passives' row wires
everything up: resistor ends on Metal3, a MIM's top plate by a TopMetal1 tab flush with the plate's
left edge, its bottom plate by a Metal5 tab flush with the right edge. The nets to int1_part leave on spines at fixed x (vg at x = -/+14, fb on the
reset switches' Metal5 landing, ena, enb and vdd on via stacks on the gate rows' wires, vss on the
switches' tap). outp, outn and ibias are labelled on a Metal3 via pad of their tracks.

Extracted (C only, `signoff extract signoff/int1.toml int1 --to build/ext`; `--only pex` gives
int1.wiring_fF = 1871 fF on d8e00ea; 1905 fF on 06c5121, with the header XMH in 4 fingers of 30
um): outp 83 fF, outn 80 fF (37 fF of it to vdda, 22 fF to vss, 8 fF to
xp/xn); fbp 196 fF, fbn 193 fF (131 fF to vss: C1's bottom plates and the fb tracks down to the
CMFB's sense; 48.5 fF to the other virtual ground, C1's edge); vgp 130 fF, vgn 126 fF; stage-1
outputs xp 60 fF, xn 59 fF; fold nodes x3p 50 fF, x3n 48 fF. The N half is drawn as the mirror
image of the P half, wires included, and a side net's spine is its twin's mirror: with the N
devices drawn unmirrored, twins differed by 4 to 6 fF (outp 83 fF, outn 88 fF); with a spine 1.3 um
beside vss's for 100 um, xp had 8 fF more than xn (68 against 60 fF).

## Met drawing op-amp 1

- The MOS generator's guard ring (`guard 1`) fails the KLayout deck: pSD.i and pSD.j (the ring's
  implant 0.3 um from the gate), at every device; and `conn_gates 1` with its via gates draws a
  Metal2 gate bar 0.15 um from the strips' Metal2 (M2.b). Fix: `guard 0`, `conn_gates 1 viagate 0`
  (the gates joined on Metal1, 0.21 um from the strips), the gate led out to the right on Metal1 to
  a via stack, and a tap column of the script's own left of each device (for a PMOS an n-well tap in
  an n-well painted over the device's and the tap).
- LU.b reads "each part" of N+ active within 20 um of a substrate tie; the kit's deck, which the
  sign-off's DRC runs, passes an active shape as a whole once any part of it meets a grown tap. The
  inner 5.8 um of XMC5/XMC6 (18 fingers of 1.38 um pitch, tap on the outer end) lay up to 23.7 um
  from a tap and passed the deck. Now an NMOS whose active reaches more than 16 um (`LUTAP`) from
  its left tap column gets a second one on its right, past its gate via (XM4, XMC5/XMC6; 1.2 um
  more footprint each, int1 2.4 um wider). The farthest N+ active from a tap is now 17.81 um, at
  the small clamps XMCN, XMCC, XMCB, XMCF, which have no tap of their own, at the outer end of the
  CMFB row's NMOS bias devices (scratch KLayout script of the LU.b issue, not committed: N+ active in PWell less the taps grown by d, d bisected). P+ active in NWell: 13.42 um
  at most from an n-well tie (LU.a, 20 um; same script).
- With `guard 0` the Magic bounding box's lower-left lands at the box: the device's origin (its
  labels' frame) is nf (l + 0.38) / 2 + 0.15 (NMOS) or + 0.46 (PMOS) right of it and w/2 + 0.275
  (NMOS) or w/2 + 0.405 (PMOS, its n-well) above it; the strips' Metal2 ends 0.1 to 0.25 um inside
  the channel's ends, by l: wires into a strip overlap it by 0.4 um and vias sit 0.55 um inside.
- Minimum-length devices under 1 um wide (clamps, safe-state pull-downs): their strips' Metal2 is
  under Metal2's minimum area; drawn with `viasrc 0 viadrn 0 viagate 0` and led out on Metal1 to
  via stacks left (drain), right (source) and above (gate).
- LVS "the device at (x, y) reaches the rest of its net only through the well or substrate": int1's
  vss was labelled once, on R_in's rings, and int1_part's three vss pieces (R_in's rings, gate row A,
  the switches' tap with gate row B) met only through the substrate (int1_part's own check labelled
  each piece). Fix: a Metal5 line between R_in's units 6 and 7 down to the switches' tap, with via
  stacks on each piece.
- rhigh without nSD over its body is read back as an rppd: LVS "rhigh: 0 in the layout, 4 in the
  schematic; rppd: 8 in the layout, 4 in the schematic". `layout/fix_gds.py` adds nSD (and
  EXTBlock) over each rhigh.
- A via-stack pad 0.06 um from a ring's side below the Metal1 bar it sits on: M1.b (notch). Sit the
  pad on the bar's upper edge. Likewise a spine's via4 pad 0.2 um beside a via3 pad on the same
  Metal4 track (M4.b): a spine keeps 0.8 um from its net's via pads.
- Magic's `writeall` of generated cells writes empty `.mag` files; a later run in that folder loads
  them and draws nothing (the script deletes its `mag/` folder first for this reason).

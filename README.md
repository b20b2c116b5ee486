# azulowpass

azulowpass is the I-path channel filter of a direct-conversion CMMB mobile-TV
tuner (470 to 798 MHz RF). It is a fully differential sixth-order Chebyshev
low-pass with 0.5 dB design ripple and 18 dB of gain, on SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 85 C). One production trim at 27 C and 1.8 V sets
its -3 dB edge to 3.8 MHz, and the trim code is then held at every supply
and temperature. A passive mixer drives it through 100 ohm per side, and it
drives an ADC with 2 pF of sampling capacitance per side.

```
              code[4:0] (static, shared by all nine banks)
     +-------------+--------------+--------------+
     |             |              |              |
inp -+-[ biquad1  ]--[ biquad2   ]--[ biquad3   ]-+- outp   2 pF
inn -+-[ Q 0.684  ]--[ Q 1.81    ]--[ Q 6.51    ]-+- outn   2 pF
       gain 8         gain 1         gain 1
          ^              ^              ^
ibias -> [ bias: mirrors, vcm divider and buffer ] -> vcm
```

Each biquad is a fully differential multiple-feedback (Rauch) section
around one two-stage OTA. The OTA's first stage stacks an nfet_01v8_lvt pair
and a pfet_01v8 pair in one branch, so one current gives gm_n + gm_p; the
PMOS gates are coupled through MIM capacitors because both pairs cannot share
one gate level at 1.62 V. Steering pairs as wide as the input pairs carry
each tail into the cascodes when the input common mode leaves a pair's
range, so the amplifier keeps a single common-mode state. Its second stage
is a push-pull common source compensated by a Miller capacitor, whose series
resistor places a left-half-plane zero on the remaining pole; both are set
per section. Every capacitor of the channel carries a 5-bit binary
cap_mim_m3_1 bank with native-nfet transmission gates; every resistor is
res_high_po. The channel has no logic (the trim code is a static pin bus),
so no logic bench, flow or logic fault applies to it.

## Views

| Part | Source | Simulated as |
|---|---|---|
| `ota`, `bank`, `bias` | xschem schematics in `xschem/` | netlists from the sheets, with junction areas |
| `biquad1`, `biquad2`, `azulowpass` | hand-written SPICE in `spice/` | schematic, with the drawn section's wiring as bench loads |
| `biquad3` | `spice/biquad3.spice`, drawn by `layout/biquad3.tcl` (Magic) | its extraction, parallel fingers merged (`layout/extract.tcl`) |

Every channel bench simulates biquad3's extraction beside biquad1 and
biquad2 on the schematic. The schematic sections carry the wiring and the
per-unit capacitor excess that the extraction gives for the same nets
(`benches/layout_loads.inc`, written from the extraction by
`tools/layout_loads.py`; signoff holds it equal to a fresh build). The drawn
biquad3 measures 1894.8 by 822.8 um (1.559 mm^2), most of it the two C1
half banks either side of the amplifier:

![biquad3 layout](doc/layout.png)

`signoff run signoff/biquad3.toml` holds the layout to DRC (clean), LVS
(234 devices and 15 ports match) and its own stability row on the
extraction, biquad3 alone with its 2 pF load at codes 0, 13 and 31
(differential margin 54.2 deg worst, at ss_cold); its planted layout fault
is caught by LVS. It ends `SIGNOFF PASS` (`.ci/run` of a99f3a5). The merged
extraction keeps 174 transistors (Magic merged 1,798 parallel fingers) and
every MIM unit as its own device.

## Results

Every figure below comes from the `signoff run signoff/azulowpass.toml` of
one `.ci/run` on a clean clone of commit a99f3a5 (report in
`build/signoff/azulowpass/report.json`). Channel rows are taken on biquad3's
extraction with biquad1 and biquad2 on the schematic, after the trim with
the code held; block rows (OTA, bank, bias) on the schematic leaf cells,
with each section's own load. "Worst" is over the five corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot); mismatch rows are over ten fixed-seed
samples at tt, the common-mode mismatch row over six at ss_cold, the
start-up mismatch rows over six at tt and the recovery rows over eight each
at tt and ss_cold.

| Row | Limit | tt | Worst (corner) | View | Status |
|---|---|---|---|---|---|
| -3 dB edge | 3.42 to 4.18 MHz | 3.803 MHz | 3.631 MHz (ss_hot), 3.922 MHz (ff_cold) | channel | met |
| edge within 5% (stretch) | 3.61 to 3.99 MHz | 3.803 MHz | 3.631 MHz (ss_hot) | channel | met |
| ripple, DC to 3.0 MHz | at most 1.5 dB | 0.603 dB | 0.856 dB (ss_hot) | channel | met |
| rejection at 5.25 MHz | at least 20 dB | 31.8 dB | 29.7 dB (ff_cold) | channel | met |
| DC gain | 17 to 19 dB | 17.99 dB | 17.54 dB (ff_cold), 18.32 dB (ss_hot) | channel | met |
| input noise, 10 kHz to 3.8 MHz | at most 100 uVrms | 63.6 uVrms | 85.2 uVrms (ss_hot) | channel | met |
| HD3, 1 MHz, 1.0 Vppd, 1.62 V | at most -50 dBc | -64.1 dBc | -51.8 dBc (ss_cold) | channel | met |
| HD3 (stretch) | at most -60 dBc | -64.1 dBc | -51.8 dBc (ss_cold) | channel | missed at ss_cold, ss_hot, ff_cold |
| power | at most 25 mW (tt) | 17.7 mW | | channel | met |
| trim code | 1 to 30 | 12 | 3 (ss), 26 (ff) | channel | met |
| edge, mismatch | 3.42 to 4.18 MHz | | 3.773 to 3.820 MHz | channel | met |
| ripple, mismatch | at most 1.5 dB | | 0.525 to 0.674 dB | channel | met |
| rejection, mismatch | at least 20 dB | | 31.6 to 32.0 dB | channel | met |
| gain, mismatch | 17 to 19 dB | | 17.88 to 18.08 dB | channel | met |
| trim code, mismatch | 1 to 30 | | 12 in every sample | channel | met |
| function: 1 MHz over a 5.25 MHz blocker | at least 20 dB | 32.3 dB | 30.4 dB (ff_cold) | channel | met |
| differential phase margin, trimmed code and codes 0, 31 | at least 45 deg | 57.5 deg | 54.8 deg (ss_cold) | channel | met |
| common-mode phase margin, same codes | at least 45 deg | 79.8 deg | 78.8 deg (ss_cold) | channel | met |
| start-up, common-mode error 10 us after a 10 us supply ramp, codes 0 and 31 | at most 50 mV | 3.7 mV | 5.6 mV (ff_hot) | channel | met |
| start-up at 1.62 V, common-mode error 10 us after ramps of 100 ns, 1 us, 10 us and 100 us, trimmed code (project row) | at most 50 mV | 3.4 mV | 5.1 mV (ff_hot); 17.2 mV (six samples at tt) | channel | met |
| 1 MHz tone after each of those start-ups, against the AC gain (project row) | within 0.5 dB | -0.002 dB | -0.018 dB (ff_cold); -0.018 dB (six samples) | channel | met |
| common mode 10 us after a 1.0 Vppd 1 MHz tone stops, 1.62 V, -40 C (project row) | at most 50 mV | | 17.4 mV (ss_cold, sample 7) | channel | met |
| that tone against the AC gain (project row) | within 0.5 dB | | +0.28 dB (ss_cold, sample 5) | channel | met |
| model against transistors, edge | at most 3% | | | model | not built |
| loop gain at DC (project row) | at least 40 dB | 46.3 dB | 44.4 dB (ss_hot) | channel | met |
| loop gain of biquad3 at 3 MHz (project row) | at least 20 dB | 14.2 dB | 10.6 dB (ss_hot) | channel | open, out of reach after three attempts |
| common-mode margin, six mismatch samples at ss_cold (project row) | at least 45 deg | | 58.6 deg (sample 2) | channel | met |
| biquad3's f0, extracted over its schematic with the wiring estimate (project row) | -0.5 to 0.5% | -0.21% | -0.32% (ss_cold) | biquad3 extracted against its schematic carrying the wiring estimate | met |
| vcm shift, 1 mA out / in (project rows) | at most 30 mV | 0.39 / 12.4 mV | 0.77 mV (ff_hot) / 14.1 mV (ss_hot) | bias block | met |
| bank R_on C, C2 / C1 (project rows) | 0.1 / 2 ns | 0.054 / 0.37 ns | 0.087 / 0.58 ns (ss_hot) | bank block | met |
| OTA zero over pole, each section (project row) | 0.7 to 1.4 | 0.99 to 1.02 | 0.95 (ss_cold), 1.11 (ff_hot) | OTA block | met |
| OTA margin to saturation (project row) | at least 100 mV | 114 mV | 105 mV (ff_cold) | OTA block | met |
| OTA common-mode current against one common mode on inputs and outputs, e1 and pfet gates held, least slope at 1.62 and 1.98 V (project row) | above 0 mS | 0.54 mS | 0.42 mS (ss_cold, 1.62 V) | OTA alone | met |

"channel": biquad3 extracted, biquad1 and biquad2 on the schematic with the
drawn section's wiring loads; "block": the leaf cell's schematic netlist in
its block bench, the OTA with each section's own load at the trimmed code;
"OTA alone": the amplifier's schematic netlist with biquad3's Miller
parts.

Start-up is covered three ways. The locked row ramps the supply over 10 us
to each corner's own supply at codes 0 and 31. The project's `ramps` rows
take the trimmed code at 1.62 V through ramps of 100 ns, 1 us, 10 us and
100 us, at the five corners and on six samples at tt, and check each with a
1 MHz tone afterwards; run once at 1.98 V at the five corners (`signoff sim
signoff/azulowpass.toml ramps --at vdd=1.98 --schematic` on the amplifier of
ea22c28), the same bench gave 5.6 mV and -0.02 dB at worst. The `recovery` rows hold the common mode
after a full-scale tone at 1.62 V and -40 C.

The planted circuit fault (biquad2's C2 banks with code1 and code3 crossed)
is caught by the ripple row (2.30 dB at tt), and the planted layout fault
(the via2 from each C2 unit strap of biquad3 to its bit bus left out) by
biquad3's LVS.

Mismatch: biquad3's banks are simulated unit by unit (its extraction holds
2,040 C1 units and 196 C2 units, each with its own mismatch draw), while the
schematic banks of biquad1 and biquad2 take one draw for all the units of a
bit. Over the ten samples at tt the trimmed edge spans 3.773 to 3.820 MHz
and the ripple 0.525 to 0.674 dB; the differential output offset with no
input spans -10.2 to +26.3 mV (standard deviation 11.2 mV, about 34 mV
three-sigma), which has no row and no correction yet.

The OTA's own block bench (same run) gives at tt, with biquad3's load, a
loaded DC gain of 67.1 dB and a unity-gain frequency of 493 MHz (389 MHz at
ss_hot, 629 MHz at ff_cold); each amplifier draws 3.13 mA, and its input
noise is 17.2 nV/rtHz per side at 10 kHz (6.9 nV/rtHz without the coupling
networks of the PMOS gates) and 2.5 nV/rtHz at 1 MHz. The crossed corners
that the specification's ranges allow (slow and cold, fast and hot at 1.62
V, passives against transistors) were run once outside CI with `make
crossings`; the record is `doc/crossings.txt`, and its misses are listed in
`signoff/pending`.

The open items and their reasons are in `signoff/pending`, which CI prints.

## Set-up

Prerequisites, on a machine of this kind: GNU make, Tcl, ngspice 45,
xschem, Magic 8.3, the `signoff` command, Python 3 with NumPy and pytest,
and the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`). `.ci/run`
installs make, Tcl, NumPy and pytest and checks for the rest.

The project needs `signoff`, the sign-off command of this machine: it judges
the benches, DRC and LVS against the locked limits. Only `SIGNOFF PASS` on
the last line of its output is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending` with its reason; CI passes on it.

Two commands do all the set-up and the work. The main job builds the
netlists and the drawn biquad3 and runs the trimmed response at typical:

    make response

The whole test, which CI runs through `.ci/run`:

    make check

`make check` netlists the leaf cells from their xschem sheets, draws and
extracts biquad3, runs the tests of the trim tester, the measurement scripts
and the section values, and runs `signoff run` on both configurations in
`signoff/` (the channel, and the drawn biquad3). `make crossings` records the
blocks' benches at the crossed corners in `doc/crossings.txt`, `make
layout-png` redraws `doc/layout.png` (it needs the klayout module), and
`make plots` redraws the datasheet's curves (it needs matplotlib).

`.ci/run` on a clean clone of commit a99f3a5 with an empty `HOME` (the run
whose figures are above, both configurations) took 32 min 12 s of wall time
and 203 CPU minutes (12,080 s user, 110 s system), and its largest process
held 1.12 GB (maximum resident set, `/usr/bin/time -v`). The machine reports
8 cores (`nproc`); nothing else heavy ran beside it, and the load average
read 8.0 when sampled during the channel's specification check, which took
1,511 s of the run; biquad3's DRC took 197 s.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `ota`, `bank`, `bias`, drawn as schematics |
| `spice/` | hierarchy: `biquad1`, `biquad2`, `biquad3`, `azulowpass` |
| `layout/` | `biquad3.tcl`, the Magic script that draws biquad3 and its OTA; `extract.tcl` |
| `benches/` | ngspice testbenches, their bench includes and the scripts that measure their waveforms |
| `tester/` | production trim tester `trim.py` and its tests |
| `design/` | section values (`sections.py`), their fit to the simulated channel, the crossed corners' configuration |
| `tools/` | netlisting, the wiring loads from the extraction, the layout picture |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | datasheet, design review, design notes, crossings record, records of attempts |
| `tests/` | tests of the measurement scripts and section values, test cases, planted faults |

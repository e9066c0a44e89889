# Sneld

Sneld is a hard-macro direct injection-locked divide-by-two on IHP SG13G2. It takes the first LO of a 60 GHz dual-conversion receiver, 38.88 to 43.20 GHz on channels 1 to 4, and gives the I/Q mixers a locked differential second LO at half that frequency. A cross-coupled NMOS pair oscillates on a centre-tapped LC tank near half the input frequency, and an NMOS switch across the tank, gated by the LO, pulls the tank's zero crossings onto alternate input cycles. Four MIM bands and a MOS varactor pair set the free-running frequency so that a narrow single-band lock range still covers 38.5 to 43.5 GHz. EN powers the macro down.

```
            VDD (centre tap)
               |
        +------L------+            coil model, 432 pH differential, Q = 10 at 20 GHz
        |             |
 TANKP  +--+--[SW]--+-+  TANKN      SW: injection switch, gate = GATE
        |  |   |    | |
        | [BANK B1:B0 + VARACTOR]   VTUNE
        |             |
        +--[PAIR x-x]-+
               |
             TAIL ------[BIAS: 48x mirror, EN drain switch, band-3 trim]---- IBIAS, EN, B1, B0
                                                   |
 INP --50 ohm (source)--[cmim]--+-- GATE           +-- buffer bias
                                R to VDD
 TANKP/N --[cmim]--[BUFFER CS x2, R loads]-- OUTP/OUTN --> mixer gates
```

## Ports

| Port | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply, one ground |
| INP | input | 400 mV peak at GATE | first LO from a 50 ohm source; the EMF for each frequency is in the settings file |
| IBIAS | input | 100 uA into the pin | reference current; keep it flowing while EN is low, because `wake_up` is met only with IBIAS already flowing when EN rises |
| EN | input | CMOS | high runs, low powers down |
| B1, B0 | input | CMOS | band, 0 (most capacitance) to 3 |
| VTUNE | input | stress floor to VDD | varactor control through a 1 kohm DAC |
| OUTP, OUTN | output | 300 mV peak differential or more | each side drives 200 fF into a 30 fF mixer gate biased through 5 kohm |

## Cells

| File | Contents |
|---|---|
| `ip/pair.sp` | cross-coupled sg13_lv NMOS, 24 um each |
| `ip/switch.sp` | injection NMOS, 44 um in 2 um fingers, from TANKP to TANKN |
| `ip/tuning.sp` | 2-bit differential MIM-switch-MIM bank with 36 um switches, 26 varactor gates of 1.4 by 0.15 um, 2 pF on VTUNE |
| `ip/sneld_input.sp` | 864 fF coupling MIM and 2 kohm gate bias to VDD |
| `ip/sneld_bias.sp` | reference diode and 48x tail mirror in 3 by 0.5 um unit fingers, drain switches cut by EN, band-3 trim, buffer-bias mirror, antenna diodes on EN, B1 and B0 |
| `ip/sneld_buffer.sp` | differential pair driven straight from the tank (10 um in 4 fingers a side, 60 um tail on BBIAS) with rppd loads and neutralisation |
| `ip/sneld_decap.sp` | 2.8 pF of cap_cmim from VDD to VSS |
| `ip/sneld_coil.sp` | lumped coil model (the PDK has no inductor model) |
| `ip/sneld_core.sp`, `ip/sneld.sp` | the core (pair, switch, tuning) and the macro top level |
| `layout/draw.py` | the drawing helpers, cut rules and resistance ledger that every block's script uses |
| `layout/core.py` | the drawn core, from the kit's PCells with gdstk wiring, and the table of its tank paths' resistance |
| `layout/bias.py` | the drawn bias, its unit fingers in one common-centroid row with dummies, and the resistance of its tail paths |
| `layout/input.py` | the drawn input network, its coupling MIM and gate bias resistor |
| `layout/decap.py` | the drawn supply decoupling, three MIMs under TopMetal2 rails |
| `layout/buffer.py` | the drawn output buffer, mirrored about the tank's axis with dummies and crossed neutralisation MIMs |
| `layout/sneld.py` | the drawn part of the macro: the five drawn cells placed and wired, its ports on the edges and its LEF abstract |
| `layout/antenna.py` | the kit's antenna rules on every drawn cell and on the drawn part (`make antenna`) |
| `layout/spacing.py` | the kit's wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) on every drawn cell and on the drawn part, spaces and notches alike, with the values from the kit's rule table (`make spacing`) |

The core (pair, switch and tuning) is drawn in `layout/core.py`, 118.5 by 105.5 um, with the pair in common centroid between dummies, the switch on the axis, the bank and varactors mirrored about it and TANKP and TANKN on the top metal to the coil's pads. It is clean in the kit's KLayout DRC and in the kit's wide-line spacing rules, and matches its schematic in LVS. The sign-off run's DRC passed the core with three M1.e errors in it (a 0.2 um notch beside each bank switch's Metal1 riser), so `layout/spacing.py` applies the wide-line rules to every drawn cell and to the drawn part, and `make test` fails on any error that it finds. Every macro testbench simulates its capacitance-only extraction with those of the bias, input network and decap, and the buffer's schematic. Magic gives every finger as a device of its own, so `layout/fingers.py` writes each device as one finger with m copies, which keeps each finger's RF gate model and the kit's mismatch scaling and runs several times faster (22 to 30 CPU s for a 12 ns core run, against 125 to 251 s on Magic's netlist). The core's own rows are judged on the same merged netlist.

Sign-off extracts capacitance only, so the layout script books the wiring's resistance itself. `make layout` prints each tank path's series resistance a side (contacts, cuts and squares, at the kit's typical and high-resistance extraction values) and the area capacitance its plates add, and writes the table to `build/layout/sneld_core_paths.json`, stamped with the GDS it was booked on. The bank switches rise through full Via1 and Via2 risers and drop their MIM plates through 80-cut arrays, the pair's gates have two contacts a finger with widened necks, the pair's source bus is strapped on Metal2, and every landing on the tank lines has 30 Via3, 30 Via4 and 25 TopVia1 cuts. `tests/test_paths.py` holds each path to a budget set by what its ohms cost at `ss_hot` (the switch at most 5% of g2, the others together at most 3% of the tank's conductance). The sources meet theirs, and the missed budgets are listed in `signoff/pending` with their figures and attempts (`doc/attempts/tank_paths.rst`). The arrays add about 4.6 fF of differential tank capacitance to the core's extraction (29.4 fF in all), which the smaller buffer below pays for.

| Path (a side) | Typical (ohm) | High (ohm) | Budget, high (ohm) | Added fF, TANKP / TANKN |
|---|---|---|---|---|
| switch | 3.04 | 5.27 | 2.87 | 0.47 / 0.50 |
| bank unit, MIM to switch | 1.94 | 3.05 | 1.6 | 4.34 / 5.11 |
| varactor group | 3.14 | 4.87 | 3.0 | 0.90 / 0.90 |
| pair gates | 5.33 | 7.59 | 3.0 | 1.46 / 1.46 |
| pair drains | 2.76 | 5.00 | 3.0 | 0.37 / 0.27 |
| pair sources | 0.56 | 0.70 | 5.0 | 0 / 0 |

The core, lock and start-up testbenches take `--wiring typ` or `--wiring high` and then put this table back in series on the core's tank paths in a copy of the netlist that sign-off gives them (`doc/wiring.rst`). A table that is missing or that was booked on another GDS stops the run. Three project rows run on that copy with the high values at every corner: `core_swing_wired` (bands 0 and 3), `startup_ratio` (bands 0 to 3, the pair's small-signal negative conductance over the tank's loss) and `output_swing_wired` (38.5 and 43.5 GHz).

![Drawn core](doc/core_layout.png)

The bias is drawn in `layout/bias.py`, 159.4 by 50.2 um. The reference diode, the buffer-bias copy, the tail and its trim section are one row of 100 NMOS unit fingers (3 by 0.5 um) with a dummy at each end. The diode and copy sit at its centre, and every fourth unit is a trim finger, so the mirror's ratio holds across the row. The units are 3 um wide rather than 2 um, so the tail gets closer to its ratio at `ss_hot`, where TAIL sits near 0.29 V. Wider units put band 3 over its 4.1 mA bound at `ff_hot` (headroom attempts). The PMOS mirror is a second row of 26 units with dummies. EN low opens the tail's drain switches (144 um at 0.13 um) and leaves the gate line on the reference diode, so while IBIAS flows the tail returns within 50 ps of EN. B1 and B0 both high turn a quarter of the tail off (band 3). EN, B1 and B0 reach only gates, so each has the kit's antenna diode beside the first gate it drives. `signoff run signoff/bias.toml` checks its DRC, LVS and extraction and holds the tail current with TAIL at its locked mean voltage (bands 0 to 2 against 3.5 to 5.5 mA, band 3 against 2.7 to 4.1 mA). `python3 benches/blocks/mismatch.py` draws the kit's mismatch 40 times with fixed seeds on the bias and buffer schematics at `ss_hot`, and gave 1.50% sigma on the tail current and 2.94% on the buffer current with 160 um of drain cuts, against the plan's budgets of about 2% and 3%.

![Drawn bias](doc/bias_layout.png)

The input network, the output buffer and the decap are drawn too, each with a configuration of its own that checks DRC, LVS and a capacitance-only extraction and holds its rows on the block alone. The macro's testbenches simulate the input network's and the decap's extractions beside the core's and the bias's. The buffer stays a schematic there until the macro runs on the whole extraction of the drawn part, and its drawing loads each tank node with about 3.8 fF more than its schematic. Their figures come from each configuration's sign-off run on the commit that drew them, named in the table.

| Block | Size (um) | Row | Figure | Status |
|---|---|---|---|---|
| `sneld_input` | 37.7 by 25.2 | gate amplitude per volt of EMF at 43.5 GHz, drawn over schematic, 0.98 to 1.02 | 0.946 at every corner (CI run of 3a4e869) | pending |
| `sneld_buffer` | 28.4 by 29.0 | peak differential at the mixer gates from the smallest locked tank swing, at least 300 mV | 320.0 mV at `ss_hot`, up to 490.3 mV at `tt` (sign-off run of the buffer on 35c6216's netlist) | met |
| `sneld_buffer` | | load on each tank node at `ss_hot` and 20.5 GHz, at most 28.3 fF and at least 2.9 kohm | 21.3 fF and 3.578 kohm (the same run) | met |
| `sneld_decap` | 85.0 by 39.8 | capacitance at 41 GHz, at least 2 pF | 2.57 pF at `ff_hot`, up to 3.14 pF (CI run of 3a4e869) | met |

The input network is a 24 by 24 um MIM with INP on its top plate and its Metal5 bottom plate carried to GATE with 30 cuts a level, and the 2 kohm rppd to VDD below it. Its plates have about 13 fF to the substrate that the schematic left out, so the drawn network gives 5.4% less gate per volt of EMF. The EMFs in `tune/` are recorded on the drawn network. The output buffer is a differential pair whose gates sit straight on TANKP and TANKN, 10 um in 4 fingers a side over a 60 um tail on BBIAS, with 360 ohm rppd loads and crossed 1.15 um MIMs that carry each tank's phase onto the output opposite it and so cancel the gate-drain capacitance. It has no coupling MIM or gate bias resistor, so each tank node sees only the pair's gate, and its schematic loads each node with 17.5 fF against 26.1 fF for the common-source buffer that it replaced, at `ss_hot` (buffer span attempts). That frees 4.3 fF of differential tank capacitance, which pays for the core's cut arrays. It costs tank resistance (3.8 against 6.9 kohm a node on the schematic at `ss_hot`) and puts the tank's peak on the buffer's gate-source voltage, which `oxide_stress` now includes.

### Drawn part of the macro

`layout/sneld.py` places the five drawn cells into `sneld_drawn`, 266.0 by 214.0 um, which is the whole macro but the coil. The bias sits under the core, the input network to its left, the buffer above it and the decap to its right, between the VDD and VSS lines that feed the buffer and the bias. TANKP and TANKN run as matched TopMetal2 lines, mirrored about the core's axis, from the core's pads to the coil's pads at the top edge (35.6 um, 0.20 ohm each at typical values), and the buffer taps them with 6.9 um stubs. Every feed is printed with its resistance by the script, and `make layout-sneld` writes the GDS and a LEF abstract (`build/layout/sneld_drawn.lef`). `signoff run signoff/macro.toml` checks its DRC, LVS against `ip/sneld_drawn.sp` with every cell's schematic, the whole capacitance-only extraction and the LEF. Its two rows lock the whole extraction with the coil model at the band ends, using the settings recorded on separate cells, and both are pending, because the EMFs in `tune/` put 6.1% (`ss_hot`, 38.5 GHz) and 5.8% (`ff_hot`, 43.5 GHz) less than 400 mV on GATE there and the lock testbench refuses such a run (CI run of bdc3e85). On the whole drawn part with the settings in `tune/`, `ss_hot` fails `lock_band` at every input frequency but 41.5, 43.0 and 43.5 GHz, fails `lock_channels` at 38.88 GHz, fails `output_swing` at every frequency but 41.5 GHz and fails `lock_drift` at 38.5 GHz, and its 25 ns wake-up run never reaches lock at 38.5 and 41.0 GHz. The settings were recorded on separate cells, and the whole drawn part runs lower than they do, which the narrow lock range at `ss_hot` does not absorb. With the coil model unchanged, band 0 at `ss_hot` runs about 0.4 GHz lower on the whole extraction and swings 14% less than on separate cells, mostly because the drawn buffer loads the tank more than its schematic (design failures). On the branch `whole-extraction` the coil model takes the leads (25 pH a side) and is re-centred to 416 pH, and the settings are recorded on the whole extraction. Its sign-off run (be2a1af) meets 13 of the 15 rows at every corner on the whole drawn part, with 315.2 mV at the mixer gates at `ss_hot` and a lock range of 1.31 GHz there, but the lock-range testbench stops at `tt` and `ss_cold` on its gate check at the low edge. The macro's rows move to the whole extraction once that is mended.

The pins, with their centres measured from the lower-left corner of the abstract:

| Pin | Layer | Side | Centre (um) |
|---|---|---|---|
| TANKP | TopMetal2 | top, 8 um wide (coil pad) | 106, 210 |
| TANKN | TopMetal2 | top, 8 um wide (coil pad) | 126, 210 |
| OUTN | TopMetal1 | top | 82, 213 |
| OUTP | TopMetal1 | top | 150, 213 |
| VDD | TopMetal2 | top | 161, 213 |
| VSS | TopMetal1 | top | 174, 213 |
| VTUNE | TopMetal2 | bottom | 101.5, 1 |
| IBIAS | Metal5 | bottom | 119.3, 1 |
| INP | TopMetal1 | left | 1, 143.9 |
| EN | Metal4 | left | 1, 40.8 |
| B1 | Metal4 | left | 1, 47.2 |
| B0 | Metal4 | left | 1, 48.0 |

![Drawn part of the macro](doc/sneld_layout.png)

## Results

The figures below come from `signoff run signoff/sneld.toml` and `signoff run signoff/core.toml` on a6ee1e7 (extracted core, bias, input network and decap, the buffer's schematic, settings in `tune/` from `make tune` on the netlist of 3d33d13), the runs that the datasheet's tables are generated from. Every specification and project row of the macro is met at the four corners on separate cells. On the whole drawn part with the settings in `tune/`, `ss_hot` fails `lock_band` at every input frequency but 41.5, 43.0 and 43.5 GHz, fails `lock_channels` at 38.88 GHz and fails `output_swing` at every frequency but 41.5 GHz (`whole_extraction` in `signoff/pending`). The wired rows put the layout's path resistance (high values) back in series on the core.

| Row | Limit | Worst | Where |
|---|---|---|---|
| lock_range | at least 1.0 GHz (goal 1.3) | 1.3248 GHz | ss_hot |
| output_swing | at least 300 mV (goal 345) | 381.2 mV | ss_hot, 38.5 GHz |
| output_swing_wired (own row) | at least 300 mV | 325.2 mV | ss_hot, 38.5 GHz |
| output_swing_mismatch (own row) | at least 300 mV | 369.3 mV at the lowest sample | ss_hot, 38.5 GHz, sample 5 |
| oxide_stress (own row) | at most 1.6 V | 1.544 V | tt, 43.5 GHz |
| wake_up | at most 10 ns | 2.694 ns | ss_cold, 43.2 GHz |
| power_down | at most 2 uA | 1.941 uA | ff_hot |
| power | at most 16 mW | 10.21 mW | tt |
| model_agreement | at most 15% | 14.31% | ss_cold |
| lock_drift (own row) | at most 10 deg | 0.454 deg | ss_hot, 43.2 GHz |
| core_swing_wired (own row) | at least 400 mV | 455.2 mV | ss_hot, band 0 |
| startup_ratio (own row) | at least 1 (goal 1.5) | 1.121 | ss_hot, band 0 |

The lock range is 2.43, 2.10, 1.32 and 2.54 GHz at `tt`, `ss_cold`, `ss_hot` and `ff_hot`. The start-up goal of 1.5 is pending (1.121 at `ss_hot` in band 0). With IBIAS present during power-down, the sleep testbench gives 2.120 uA at `ff_hot` (`idd_bias_on_ua`), above 2 uA. The specification sets `power_down` with IBIAS off, and IBIAS must still flow while EN is low for `wake_up` (datasheet, Wake-up). The drawn part's configuration (`signoff/macro.toml`) passes DRC, LVS, extraction and LEF, and both of its band-end rows are pending, because the settings are not yet recorded on the whole extraction.

### Previous release

Every figure below comes from the sign-off runs of 38258ad (`signoff run signoff/sneld.toml` and `signoff run signoff/core.toml` in a worktree), with the drawn core's, bias's, input network's and decap's extractions and the buffer's schematic, and the settings in `tune/` recorded by `make tune` on that netlist. Sign-off labels each row "met on the schematic", because the buffer in these runs is not its drawing. Each row holds at `tt` (27 C, 1.2 V), `ss_cold` (-40 C, 1.08 V), `ss_hot` (125 C, 1.08 V) and `ff_hot` (125 C, 1.32 V) unless its corner is named.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| lock_band | at most 10 deg | 0.50 deg | ss_hot, 40.5 GHz | met |
| lock_channels_typical | at most 10 deg | 0.31 deg | tt only, 41.76 GHz | met |
| lock_channels | at most 10 deg | 0.40 deg | ss_hot, 43.2 GHz | met |
| lock_mismatch | at most 10 deg | 0.39 deg | tt, 43.5 GHz, 6 samples | met |
| lock_range | at least 1.0 GHz | 1.18 GHz | ss_hot | met |
| power | at most 16 mW | 10.95 mW | tt only | met |
| output_swing | at least 300 mV | 412.6 mV | ss_hot, 38.5 GHz | met |
| wake_up | at most 10 ns | 3.92 ns | ss_hot, 43.2 GHz | met |
| power_down | at most 2 uA | 1.714 uA | ff_hot only | met |
| core_swing | at least 400 mV | 598.4 mV | ss_hot, band 0 | met |
| oxide_stress (own row) | at most 1.6 V | 1.457 V | ff_hot, 43.5 GHz | met |
| supply_ripple (own row) | at most 50 mV | 18.69 mV | ss_cold, 43.5 GHz | met |
| vtune_ripple (own row) | at most 30 mV | 9.96 mV | tt, 38.5 GHz | met |
| lock_drift (own row) | at most 10 deg | 0.45 deg | ss_hot, 43.2 GHz, `ss_cold`'s setting | met |
| output_swing_mismatch (own row) | at least 300 mV | 403.2 mV | ss_hot, 38.5 GHz, 6 samples | met |
| core_swing_mismatch (own row) | at least 400 mV | 584.8 mV | ss_hot, band 0, 6 samples | met |
| model_agreement | at most 15% | 12.22% | ss_cold (2.30 against 2.05 GHz) | met |
| lock_range goal | at least 1.3 GHz | 1.18 GHz | ss_hot | open, three attempts |
| output_swing goal | at least 345 mV | 412.6 mV | ss_hot | met |
| core_swing goal | at least 460 mV | 598.4 mV | ss_hot | met |

The single-band lock range is 2.27 GHz at `tt`, 2.05 GHz at `ss_cold`, 1.18 GHz at `ss_hot` and 2.48 GHz at `ff_hot`, and the model gives 2.42, 2.30, 1.23 and 2.68 GHz (errors 6.61, 12.22, 4.23 and 8.07%). The free-running core (`core` testbench, VTUNE at VDD/2) swings 1120 and 1076 mV at `tt`, 1212 and 1206 mV at `ss_cold`, 598.4 and 738.4 mV at `ss_hot` and 903.6 and 866.2 mV at `ff_hot` (band 0 and band 3), from the sign-off run of 38258ad (`signoff run signoff/core.toml`). These rows are met on the capacitance-only extraction only. With the wiring resistance of the path table put back into a copy of the extraction, band 0 at `ss_hot` did not start (`doc/wiring.rst`). The wiring repairs since then meet `core_swing_wired` at every corner.

The band and VTUNE settings of each corner are recorded in `tune/CORNER.csv`. At `tt` the free-running output runs from 19.08 GHz (band 0, VTUNE 0.15 V) to 21.89 GHz (band 3, VTUNE 1.2 V), and the source EMF that puts 400 mV on the switch gate rises from 0.56 V at 38.5 GHz to 0.61 V at 43.5 GHz.

The largest terminal-to-bulk voltage on the tank nodes is about 2 V. That exceeds the 1.6 V listed by the models for gate-bulk and drain-bulk by the architecture's choice: a tank-side gate is either inverted, so that its oxide sees the gate-channel voltage bounded by `oxide_stress`, or depleted, and the junctions break down far above 1.6 V. The lock testbench prints it as `bulk_v` and bounds nothing with it.

The crossings (fast and slow transistors at -40 C and 1.32 V, fast at 125 C and 1.08 V, and the passives against the transistors) were run once with `make crossings`, and `doc/crossings.rst` gives each figure. That run was made before the input network was drawn and the buffer redesigned, and it was not repeated. These cases miss and stay in `signoff/pending`: at `ss_cold_hv` and `ff_cold_hv` the buffer's input devices and the cross-coupled pair exceed 1.6 V (the pair's drain-source voltage gave 1.627 V at 38.5 GHz at `ff_cold_hv` in that run), 42.0 GHz at `ss_cold_hv`, 43.5 GHz at `ff_wcs` and 38.5 GHz at `ss_bcs` have no setting, and on the current whole drawn part `ss_bcs` fails to lock at 43.5 GHz.

One 15 ns lock run on the extracted core took 20 to 39 CPU seconds at `ff_hot` on one thread in the sign-off run of a6ee1e7, read from the lock testbench's `cpu_s` with eight runs side by side; on the machine of the later fresh-clone runs below the same run took 83 to 88 CPU s. In the fresh-clone run of d2fe7c7 the lock-range testbench (free-running, tank and centre runs, 104 held-tank runs of 1.5 ns and 10 edge runs) took 1667 to 1906 CPU s and 1060 to 1226 s of wall time a corner, and each wake run up to 541 s; the sneld sign-off file gives them time-outs of 60 and 25 minutes, about three times those runs. The `core` testbench on Magic's own netlist takes 125 to 251 s for 12 ns. The whole CI run is timed by `.ci/run`, which prints its CPU time (user and system, every process) and its wall time as its last lines. A fresh clone of 0f2545f took 11909 CPU s (198 CPU-minutes) and 1756 s of wall time on 8 cores with an empty HOME and `CI=true`, over the 150 CPU-minutes that lets a 2-core machine finish inside CI's 120-minute limit, so that budget is listed in `signoff/pending`. Fresh clones of 9eefbfd, bdc3e85, d2fe7c7 and b51d8cf took 20030, 18690, 20035 and 19788 CPU s and 2792, 2673, 2855 and 2780 s of wall time the same way on the slower machine, so their CPU time says more of the machine than of the changes. An earlier fresh clone of 02e76c4 took 1585 s of wall time and gave the same figures as the sign-off runs of 38258ad above. It ended SIGNOFF PASS for the core, the bias and the decap, and SIGNOFF OPEN for the macro (the lock-range goal), the input network (its gain row), the buffer (its tank-capacitance row) and the drawn part (its band-bottom row), each open item listed in `signoff/pending`.

![Locked at 40.32 GHz](doc/lock_tt.png)

## Use

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 or newer with the packages in `requirements.txt` (gdstk and klayout draw the blocks), and the `signoff` command. `signoff` is the sign-off tool this project needs, and only a last line of SIGNOFF PASS is signed off. While rows are still pending the last line reads SIGNOFF OPEN, and `signoff/pending` lists each with its reason.

| Command | What it does |
|---|---|
| `make` | draws and extracts every block, runs the divider locked on channel 2 (40.32 GHz) at `tt`, prints its figures and writes `build/lock_tt.png` |
| `make test` | draws every block, runs the Python tests (the path budgets read the layout's table), extracts each block, runs the kit's antenna rules (`layout/antenna.py`) and the wide-line spacing check (`layout/spacing.py`) on every drawn cell and the drawn part, then runs `signoff run` on `signoff/sneld.toml`, `core.toml`, `bias.toml`, `input.toml`, `buffer.toml`, `decap.toml` and `macro.toml` |
| `make datasheet` | draws and extracts every block, runs the wake testbench once at `tt` and 40.32 GHz, and rewrites the datasheet's plots and generated tables in `doc/` from `tune/*.csv` and the last sign-off run's `build/signoff/*/spec/values.csv` |

`make layout` writes one GDS a block under `build/layout/` and `make layout-sneld` the drawn part of the macro with its LEF, and `make extract` extracts each and merges the fingers of the core, the bias, the buffer and the drawn part into `build/extracted/*_fingers.spice`. Testbenches outside sign-off read the extractions of the core, bias, input network and decap, and the buffer's schematic, as `signoff/sneld.toml` does. `make tune` rewrites `tune/*.csv` for the four corners and the five crossings from free-running sweeps and locked calibration runs (about 40 minutes on 8 cores), and `make tune CORNERS=ss_hot` does one. The four corners' files were last recorded on the netlist of 3d33d13, before the buffer's tail and loads took their present values (35c6216). The five crossings' files and `doc/crossings.rst` are older, from before the drawn input network and the buffer's redesign. A file holds only free-running points whose swing has settled and whose VTUNE is above that corner's stress floor, and the lock settings are taken from them. It stays out of CI, so the committed files are what the testbenches read. `make crossings` runs the crossing testbenches. `make tables` writes the gm/ID sweeps under `build/tables`. A corner with no settings file stops the lock testbench with a plain message, and no other corner's file is used.

`.ci/run` installs what CI needs, makes a virtual environment under `build/venv` and runs `make tables` and `make test`.

## Lock

Lock is judged by `sneld/lock.py` over the last 100 output cycles of a 15 ns transient. Each rising zero crossing of OUTP - OUTN is paired with every second rising crossing of the LO, and the spread of their phases must stay under 10 degrees. A run that ends early, a truncated raw file and a window with too few cycles are errors. The gate amplitude (`gate_mv`) is the Fourier component at the LO frequency over the same window, and a run more than 5% off 400 mV exits with an error. Every whole-circuit testbench feeds VDD through 0.5 ohm and 100 pH, and the lock testbench prints the 2f ripple on the macro's VDD and the ripple on VTUNE.

The command testbenches import the run-folder driver from `sneld/bench.py` and the locked-run figures and gate check from `sneld/locked.py`, so no testbench imports another.

## Lock-range model

`sneld/model.py` predicts the single-band lock range and the output phase noise, and the lock-range testbench (`benches/lockrange.py`) takes its parameters from block runs at the same corner and setting as its own edge search. The free-running frequency and swing come from a transient with the input at rest, the tank's loss, Q and noise current from `.ac` and `.noise` with the pair and buffer off (`benches/tank.sp`), and the locked swing from a transient at twice the free-running frequency. Then 104 short runs of `benches/held.sp` hold the tank's differential swing at the free-running frequency with its common mode free, at six swings from 0.2 to 1.2 times the locked one, with the input at 16 phases and at rest, and at 2% either side of the free-running frequency for the tank's susceptance slope. At each phase the model takes the swing at which the held tank's in-phase current balances and the output frequency at which the tank's detuning carries the quadrature current there, and the lowest and highest give the lock edges. The edge search brackets each at the prediction plus and minus 0.2 GHz and bisects to 50 MHz.

The testbench also prints g2 as the architecture defines it (largest less smallest quadrature current over the input's phase at the locked swing, over that swing) and Adler's range from it. Adler's equation overstates this divider's range two to three times, because the input pulls the swing as well as the phase, so the balanced model is the one held to `model_agreement`. `doc/attempts/model_agreement.rst` keeps every attempt. The phase noise is an estimate from Leeson's form on the tank's noise current, passed through a first-order lock loop whose corner is the one-sided output lock range, for an input of -100 dBc/Hz at 1 MHz.

## Documents

`doc/datasheet.rst` is the datasheet for the integrator, with the settings of each corner, the results, the model and the planted faults. `doc/design_review.rst` holds the design reviews with the test that covers each finding, `doc/crossings.rst` the crossing runs, `doc/wiring.rst` the core's extraction with wiring resistance added and the cost of each ohm, and `doc/failures.rst` the design failures met while building the cells and the layout, each with its cause and fix. `doc/attempts/` keeps the recorded attempts at a row.

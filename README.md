# Sneld

Sneld is a hard-macro direct injection-locked divide-by-two on IHP SG13G2. It takes the first LO of a 60 GHz dual-conversion receiver, 38.88 to 43.20 GHz on channels 1 to 4, and gives the I/Q mixers a locked differential second LO at half that frequency. A cross-coupled NMOS pair oscillates on a centre-tapped LC tank near half the input frequency, and an NMOS switch across the tank, gated by the LO, pulls the tank's zero crossings onto alternate input cycles. Four MIM bands and a MOS varactor pair set the free-running frequency so that a narrow single-band lock range still covers 38.5 to 43.5 GHz. EN powers the macro down.

```
            VDD (centre tap)
               |
        +------L------+            coil model, 450 pH differential, Q = 10 at 20 GHz
        |             |
 TANKP  +--+--[SW]--+-+  TANKN      SW: injection switch, gate = GATE
        |  |   |    | |
        | [BANK B1:B0 + VARACTOR]   VTUNE
        |             |
        +--[PAIR x-x]-+
               |
             TAIL ------[BIAS: mirror, EN switch, pull-down]---- IBIAS, EN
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
| IBIAS | input | 100 uA into the pin | reference current |
| EN | input | CMOS | high runs, low powers down |
| B1, B0 | input | CMOS | band, 0 (most capacitance) to 3 |
| VTUNE | input | stress floor to VDD | varactor control through a 1 kohm DAC |
| OUTP, OUTN | output | 300 mV peak differential or more | each side drives 200 fF into a 30 fF mixer gate biased through 5 kohm |

## Cells

| File | Contents |
|---|---|
| `ip/pair.sp` | cross-coupled sg13_lv NMOS, 24 um each |
| `ip/switch.sp` | injection NMOS, 60 um, from TANKP to TANKN |
| `ip/tuning.sp` | 2-bit differential MIM-switch-MIM bank and 26 varactor gates |
| `ip/sneld_input.sp` | 864 fF coupling MIM and 2 kohm gate bias to VDD |
| `ip/sneld_bias.sp` | reference diode, tail and buffer mirrors, EN switch and pull-downs |
| `ip/sneld_buffer.sp` | AC-coupled common-source pair with rppd loads and neutralisation |
| `ip/sneld_coil.sp` | lumped coil model (the PDK has no inductor model) |
| `ip/sneld_core.sp`, `ip/sneld.sp` | the core (pair, switch, tuning) and the macro top level |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from `signoff sim signoff/sneld.toml BENCH --corner CORNER` runs and the CI `signoff run` of this revision with the settings recorded in `tune/tt.csv`. Only `tt` (27 C, 1.2 V) has recorded settings so far, so the rows that also run at `ss_cold`, `ss_hot` and `ff_hot` stay open there.

| Row | Limit | Result | Bench, corner | Status |
|---|---|---|---|---|
| lock_channels_typical | at most 10 deg | 0.12 to 0.47 deg on the four channels | lock, tt | met |
| lock_band | at most 10 deg | 0.10 to 0.57 deg from 38.5 to 43.5 GHz | lock, tt | tt met, other corners open |
| lock_channels | at most 10 deg | 0.12 and 0.47 deg on channels 1 and 4 | lock, tt | tt met, other corners open |
| lock_mismatch | at most 10 deg | 0.13 to 0.65 deg over 6 samples at 38.5 and 43.5 GHz | lock, tt | met |
| lock_range | at least 1.0 GHz | 2.12 GHz (39.912 to 42.032 GHz, band 2, VTUNE 0.45 V) | lockrange, tt | tt met, other corners open |
| power | at most 16 mW | 10.35 to 10.73 mW | lock, tt | met |
| output_swing | at least 300 mV | 736 to 750 mV | lock, tt | tt met, other corners open |
| wake_up | at most 10 ns | 4.53 ns (38.88 GHz), 3.85 ns (43.20 GHz) | wake, tt | tt met, other corners open |
| power_down | at most 2 uA | 0.955 uA (band 0), 0.926 uA (band 3) | sleep, ff_hot | met |
| oxide_stress | at most 1.6 V | 1.229 V (38.5 GHz), 1.439 V (43.5 GHz) | lock, tt | tt met, other corners open |
| model_agreement | at most 15% | the model is not built yet | lockrange | open |
| lock_wide (stretch) | at most 10 deg | locks from 38.0 to 44.5 GHz; 37.5 GHz is below the lowest band | lock, tt | open |

The free-running output spans 18.81 GHz (band 0, VTUNE 0.15 V) to 22.54 GHz (band 3, VTUNE 1.2 V) at `tt` in the `make tune` sweep. The EMF that puts 400 mV on the switch gate rises from 0.596 V at 38 GHz to 0.680 V at 44.5 GHz, because the 50 ohm source works against the 60 um switch's gate capacitance.

The largest terminal-to-bulk voltage is 1.99 V at 43.5 GHz, on the tank nodes. That exceeds the 1.6 V listed by the models for gate-bulk and drain-bulk by the architecture's choice: a tank-side gate is either inverted, so that its oxide sees the gate-channel voltage bounded by `oxide_stress`, or depleted, and the junctions break down far above 1.6 V. The lock bench prints it as `bulk_v` and bounds nothing with it.

One 15 ns lock run at 43.5 GHz takes 71.6 CPU seconds at `tt` and 62.8 s at `ff_hot` on one thread (two runs of the lock bench's simulation side by side, the `ff_hot` one with the `tt` setting, which also locks). The ceiling is 90 s. On a fully loaded machine the same figure read up to 96 s at 44.5 GHz, so the stretch points sit near the ceiling. The whole CI run is timed by `.ci/run`, which prints its wall time as its last line. A fresh clone took 411 s on 8 cores, most of it in the `tt` lock, wake and lockrange runs, since the other corners stop at once for want of settings.

![Locked at 40.32 GHz](doc/lock_tt.png)

## Use

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the sign-off tool this project needs, and only a last line of SIGNOFF PASS is signed off. While rows are still pending the last line reads SIGNOFF OPEN, and `signoff/pending` lists each with its reason.

| Command | What it does |
|---|---|
| `make` | runs the divider locked on channel 2 (40.32 GHz) at `tt`, prints its figures and writes `build/lock_tt.png` |
| `make test` | runs the Python tests, then `signoff run signoff/sneld.toml` |

`make tune` rewrites `tune/tt.csv` from a free-running sweep and locked calibration runs. It takes about 4 minutes on 8 cores and stays out of CI, so the committed file is what the benches read. `make tables` writes the gm/ID sweeps under `build/tables`. A corner with no settings file stops the lock bench with a plain message, and no other corner's file is used.

## Lock

Lock is judged by `sneld/lock.py` over the last 100 output cycles of a 15 ns transient. Each rising zero crossing of OUTP - OUTN is paired with every second rising crossing of the LO, and the spread of their phases must stay under 10 degrees. A run that ends early, a truncated raw file and a window with too few cycles are errors. The gate amplitude (`gate_mv`) is the Fourier component at the LO frequency over the same window, and a run more than 5% off 400 mV exits with an error.

## Documents

`doc/design_review.rst` holds the design review of the plan with the test that covers each finding, and `doc/failures.rst` the design failures met while building the cells, each with its cause and fix.

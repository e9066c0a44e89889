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

Every figure below comes from the schematic (no layout is drawn yet), from the `signoff run signoff/sneld.toml` of this revision at `tt` (27 C, 1.2 V), on the lock bench with the settings recorded in `tune/tt.csv`.

| Row | Limit | Result at tt | Status |
|---|---|---|---|
| lock_channels_typical | at most 10 deg | 0.33 to 0.87 deg on the four channels | met |
| lock_band | at most 10 deg | 0.13 to 0.91 deg from 38.5 to 43.5 GHz | tt met, other corners open |
| lock_mismatch | at most 10 deg | 0.20 to 1.24 deg over 6 samples at 38.5 and 43.5 GHz | met |
| power | at most 16 mW | 10.46 to 10.82 mW | met |
| output_swing | at least 300 mV | 696 to 714 mV | tt met, other corners open |
| oxide_stress | at most 1.6 V | 1.225 V (38.5 GHz), 1.427 V (43.5 GHz) | tt met, other corners open |
| lock_wide (stretch) | at most 10 deg | locks from 38.0 to 44.5 GHz; 37.5 GHz is below the lowest band | open |
| lock_range, model_agreement, wake_up, power_down | | not built yet | open |

The free-running output spans 18.81 GHz (band 0, VTUNE 0.15 V) to 22.44 GHz (band 3, VTUNE 1.2 V) at `tt` in the `make tune` sweep. The largest terminal-to-bulk voltage is 1.86 V at 43.5 GHz, on the tank nodes. That exceeds the 1.6 V listed by the models for gate-bulk and drain-bulk by the architecture's choice: a tank-side gate is either inverted, so that its oxide sees the gate-channel voltage bounded by `oxide_stress`, or depleted, and the junctions break down far above 1.6 V. The lock bench prints it as `bulk_v` and bounds nothing with it.

One 15 ns lock run takes 36 to 72 CPU seconds at `tt` on one thread (the `cpu_s` figures of the same sign-off run, on a loaded machine), and 60 s at `ff_hot` with the 40.32 GHz setting of `tt` (a single run of `benches/lock.py`'s simulation, unlocked because `ff_hot` has no settings yet). The ceiling is 90 s. The whole CI run is timed by `.ci/run`, which prints its wall time as its last line.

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

# FESCA

FESCA is a hard macro for IHP SG13G2 that measures the leakage of a switched-off power domain. A scaled sense
device sinks 0 to 100 pA from the summing node `iin`, and a two-stage Miller OTA integrates that current on a
2 pF `cap_cmim` (Cf) for a 10 ms window. The output `vout` rises from 0.3 V by up to 0.5 V, and the chip's ADC
samples it on the rising edge of `ready`. A second range, selected by the `range` pin, takes 0 to 10 nA for
microamp domains: an 8 pF range capacitor (Cr) joins Cf, and the window is 0.5 ms, so the full-scale step is
again 0.5 V.

Every other current into `iin` is an error, and the largest are the reset switch's leakage and the OTA input's
gate tunnelling current. FESCA cancels them with a replica switch. A replica transmission gate joins a 0.15 pF
replica capacitor (Crep) to `vout` exactly as the main gate joins `iin` to `vout`, and the replica node also
carries a current-biased dummy of the OTA input device. A 10 nA error amplifier compares `vrep` with `iin` and
drives class-B injectors whose matched halves feed both nodes, so the loop holds `vrep` fixed and the matched half
cancels the same leakage at `iin`. The technique follows *Leakage Current Cancellation Technique for Low Power
Switched-Capacitor Circuits* (Wong, Hossain, Walker, ISLPED 2001), section 3.2.

```
                        vcm
                         |
   iin o----+------------(-) fesca_ota (+)----+-------------o vout --> ADC, 1 pF
            |                                 |
            +----------- Cf 2 pF -------------+
            +- iin switch - Cr 8 pF - y gate -+   second range, plates clamped to vcm in the first
            +----------- main gate -----------+
            |                                 |
            |     vrep --- replica gate ------+
            |      |  \-- Crep, OTA-input dummy
            |      v
            +--> error amplifier --> injectors: sink and source halves into iin and vrep
                                                  (fesca_core)
   ibias o--> fesca_bias --> OTA and core currents, off in power-down
   clk, pd, cancel_en, range o--> fesca_ctrl <--> fesca_seq (sequencer) --> switch drives, ready o
```

## Blocks

| Block | File | Contents |
|---|---|---|
| `fesca` | `ip/fesca.sp` | top level: `fesca_analog` (the analog blocks, control and wire loads) with the sequencer co-simulated through `d_cosim` |
| `fesca_ota` | `ip/fesca_ota.sp` | two-stage Miller OTA, PMOS input pair in `sg13_lv`, 450 nA |
| `fesca_core` | `ip/fesca_core.sp` | main and replica gates, Cf, Crep, OTA-input dummy, error amplifier, injectors, range capacitor Cr and its T-switch |
| `fesca_tgate` | `ip/fesca_tgate.sp` | transmission gate, used twice |
| `fesca_erramp` | `ip/fesca_erramp.sp` | PMOS-input error amplifier with its input drains held level by cascodes, 10 nA |
| `fesca_injector` | `ip/fesca_injector.sp` | class-B injectors with separate sink and source drives |
| `fesca_bias` | `ip/fesca_bias.sp` | mirrors from the 100 nA `ibias`, power-down gating |
| `fesca_ctrl` | `ip/fesca_ctrl.sp` | pad buffers, reset synchroniser, sequencer rail header, isolation, drivers, `vout` pull-down |
| `fesca_seq` | `rtl/fesca_seq.sv` | sequencer: wake, acquire, integrate of 500 or 25 cycles, sample, reset; routed by `flow/run.sh` |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | the only supply; `pd` must be high while it ramps |
| `vss` | ground | 0 V | |
| `iin` | analog input | held at `vcm` | summing node; the sense device sinks 0 to 100 pA, or 0 to 10 nA in the second range |
| `vcm` | analog input | 0.3 V | OTA reference, gate load only |
| `ibias` | analog input | 0.1 to 0.25 V | 100 nA into an NMOS diode, which keeps sinking it in power-down |
| `clk` | digital input | CMOS | 50 kHz sequencer clock |
| `pd` | digital input | CMOS | power-down, high active, asynchronous |
| `cancel_en` | digital input | CMOS | 1 in use; 0 parks the injectors (loop open); taken only while both gates are closed |
| `range` | digital input | CMOS | 0 first range, 1 second range; taken only while both gates are closed; power-down selects the first range |
| `vout` | analog output | 0.3 to 0.86 V | into the ADC's 1 pF sampling switch; pulled to `vss` in power-down |
| `ready` | digital output | CMOS | high for one cycle at each window end; low in power-down |

## Results

Every figure below was made by `signoff run` on `signoff/fesca.toml` and `signoff/fesca_core.toml` in the
two-core `.ci/run` of commit 5bd8d11 (see Simulation time), and is copied from the `spec/table.md` that each run
leaves. The runs of 4621947, c6fe1af and 47d351e gave the same table, row for row. Every analog bench of
`signoff/fesca.toml` holds the extracted netlists of the three drawn blocks, the core (the range circuit included), the OTA and the bias
block, while `fesca_ctrl` is a schematic, and the `supply` and `rail_dip` benches run the routed sequencer as kit
transistors. The sign-off tool labels a row "on the schematic" where its bench holds `fesca_ctrl`, and "met" where
every block of the bench is drawn (`leakage`, `cancel`, `noise`, the loop benches and `model`). In
`signoff/fesca_core.toml` the core alone is extracted and the OTA and bias block are schematics, so its residual
set differs from the one in `signoff/fesca.toml`. Rows the
specification states at one corner run there alone, and the residual rows are the mean plus three sigma of 30
fixed-seed mismatch samples. The model rows compare the Python model with the transistors, the logic rows come
from Icarus and the flow rows from OpenROAD. The stretch rows on residual leakage are printed and gate nothing.
The supply rows are the current of `vdd` and leave out the 100 nA into `ibias`. The cancellation ratio is that of
nominal devices.
The rail dip and the six second-range rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale step at 100 pA (sampled vout minus vcm), typical | at least 0.49, at most 0.51 | 0.49899 | V | typical | 0.49899 | 0.49899 | met on the schematic |
| Full-scale step at 100 pA (sampled vout minus vcm) | at least 0.43, at most 0.58 | 0.45355 | V | slow | 0.45355 | 0.55483 | met on the schematic |
| Integral nonlinearity over 0 to 100 pA, endpoint line, typical | at most 0.5 | 0.0049 | %FS | typical | 0.0049 | 0.0049 | met on the schematic |
| Integral nonlinearity over 0 to 100 pA, endpoint line | at most 0.5 | 0.0055 | %FS | slow | 0.004 | 0.0055 | met on the schematic |
| Residual input-referred leakage, mean and 3 sigma of the mismatch set | at least -3, at most 3 | 0.34677 | pA | fast, 3sigma of 30 samples | -0.33017 | 0.34677 | met |
| Residual input-referred leakage, stretch goal | at least -1, at most 1 | 0.34677 | pA | fast, 3sigma of 30 samples | -0.33017 | 0.34677 | met (stretch) |
| Open-loop leakage over residual leakage, same bench with cancel_en low | at least 10 | 44.614 |  | fast | 44.614 | 44.614 | met |
| Input-referred current noise over the window (estimate from .noise) | at most 0.2 | 0.1094 | pA | slow | 0.0968 | 0.1094 | met |
| Supply current, active | at most 0.8 | 0.67912 | uA | typical | 0.67912 | 0.67912 | met on the schematic |
| Supply current, power-down | at most 5 | 0.74418 | nA | typical | 0.74418 | 0.74418 | met on the schematic |
| Power-down release to first window start | at most 200 | 154 | us | slow | 154 | 154 | met on the schematic |
| First window at 100 pA against the settled window, share of full scale | at most 1 | 0.0081 | %FS | slow | 0.0081 | 0.0081 | met on the schematic |
| Integrator loop phase margin, worse of reset and integrate phases | at least 45 | 66.72 | deg | fast | 66.72 | 92.65 | met |
| Cancellation loop phase margin | at least 45 | 84.61 | deg | fast | 84.61 | 92.4 | met |
| Model against transistors, end-of-window output at 50 pA | at most 2 | 0.2766 | mV | fast | 0.0197 | 0.2766 | met |
| Sequencer bench mismatches against its reference model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Clock cycles whose outputs the sequencer bench compared | at least 1000 | 8755 |  | typical | 8755 | 8755 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing, antenna and DRC violations of the routed sequencer | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 999.71 | ns | typical | 999.71 | 999.71 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1327 | ns | typical | 0.1327 | 0.1327 | met |
| First window after a change of range, each direction, against the settled window of the same range and current, in % of full scale | at most 1 | 0.0049 | %FS | typical | 0.0049 | 0.0049 | met on the schematic |
| Dip of the sequencer rail vdd_seq at the clock edges behind the header, bound at a tenth of the 1.2 V supply | at most 120 | 69.58 | mV | fast | 40.808 | 69.58 | met on the schematic |
| Full-scale step at 10 nA in the second range (sampled vout minus vcm), typical | at least 0.49, at most 0.51 | 0.49985 | V | typical | 0.49985 | 0.49985 | met on the schematic |
| Full-scale step at 10 nA in the second range (sampled vout minus vcm) | at least 0.43, at most 0.58 | 0.55564 | V | fast | 0.45506 | 0.55564 | met on the schematic |
| Integral nonlinearity of the second range over 0 to 10 nA, endpoint line, in % of full scale | at most 0.5 | 0.0187 | %FS | slow | 0.0005 | 0.0187 | met on the schematic |
| Integrator loop phase margin in the second range, reset and integrate phases | at least 45 | 66.06 | deg | fast | 66.06 | 92.19 | met |
| Model against the transistors at 5 nA over a second-range window | at most 2 | 0.1155 | mV | slow | 0.0833 | 0.1155 | met |
| Residual input-referred leakage on the extracted core, mean and 3 sigma of the mismatch set | at least -3, at most 3 | -0.62684 | pA | fast, 3sigma of 30 samples | -0.62684 | 0.32375 | met |
| Residual input-referred leakage on the extracted core, stretch goal | at least -1, at most 1 | -0.62684 | pA | fast, 3sigma of 30 samples | -0.62684 | 0.32375 | met (stretch) |

The three drawn blocks have no DRC error in the kit's deck, and LVS matches (`signoff/fesca_core.toml`,
`signoff/fesca_ota.toml`, `signoff/fesca_bias.toml`). With the extracted OTA the integrator loop's phase margin
(`ota_stability_drawn`) is 82.27, 93.77 and 67.84 degrees at typical, slow and fast, with the bias block and the
core as schematics, and the extracted bias block draws 0.0652 nA in power-down at typical (`ipd_bias`), both in
the same CI run. Its
outputs carry 53.29, 52.51 and 55.77 nA into the OTA's diode and 26.71, 26.35 and 27.75 nA into the core's at
typical, slow and fast, within 0.02 % of the schematic.

Eight planted faults are caught. The OTA's slips are patches of its layout script, because every bench of
`signoff/fesca.toml` simulates the extracted OTA: its Miller capacitor drawn at a tenth of its width
(`ota_miller_cap`) fails `ota_stability`, and its input fingers at the kit's minimum length (`ota_input_length`)
fail `noise`. The integrate count off by one (`seq_integrate_count`) fails `logic_failures`, the range circuit's
iin switch and x clamp drawn on each other's phase (`range_gate_phase`) fails `noise`, and LVS catches one replica
finger drawn too narrow (`layout_replica_finger`), one OTA input finger drawn 0.8 um long
(`layout_ota_input_finger`) and the bias block's core cascode unit drawn with its gate on its drain
(`layout_bias_core_gate`). Three more OTA slips aimed at `noise` are not caught and stand as listed misses in
`signoff/pending` (`doc/failures.rst`). In the run at e9b6444 two fault builds failed because the kit's PCell
library writes fixed file names in the temporary folder and the faults were built side by side. The layout target
has given each KLayout run its own folder since 657f633, and the CI run below covers it. The last lines of
`signoff run` at e9b6444 were `SIGNOFF FAIL fesca` on those two builds alone, with every row met and the lock
check passed, `SIGNOFF PASS fesca_core: 6 passed`, `SIGNOFF PASS fesca_ota: 6 passed` and
`SIGNOFF PASS fesca_bias: 6 passed`.

The design-review runs (`make review`, recorded in `doc/runs`) give the following. The inventory was rerun at
e9b6444, with the OTA's input pair and the core's OTA-input dummy each in 0.5 um fingers, and the other runs were
recorded at the 100 kHz frame and not rerun since. The inventory and the injector sweep split the core into its blocks, so they run on its schematic. The
settling and tolerance runs use the extracted core.

| Run | Typical | Slow | Fast |
|---|---|---|---|
| current into `iin` from the OTA input, main gate and error amplifier, loop closed, `vout` 0.3 V | 0.47 pA | 0.18 pA | 1.79 pA |
| gate current of the OTA's input device into `iin`, and of the core's OTA-input dummy into `vrep` (in brackets) | 0.185 pA (0.201 pA) | 0.080 pA (0.093 pA) | 0.348 pA (0.340 pA) |
| current into `iin` summed over the blocks, loop closed, `vout` 0.3 V | -0.004 pA | 0.004 pA | 0.015 pA |
| current into `iin` from the parked injectors (`cancel_en` low) | 0.13 pA | 0.02 pA | 1.23 pA |
| injector range into `iin`, source side (amplifier input -60 mV, `make injector` at the 100 kHz frame) | +16.4 pA | +6.7 pA | +67.8 pA |
| injector range into `iin`, sink side (amplifier input +60 mV) | -47.9 pA | -2.2 pA | -485 pA |
| current into `iin` from the range circuit, first range (its `vrep` dummy in brackets) | -0.19 fA (-0.19 fA) | -0.07 fA (-0.08 fA) | -0.89 fA (-0.96 fA) |
| current into `iin` from the range circuit, second range, not cancelled | -0.43 fA | -0.16 fA | -2.10 fA |

The parked injectors' current is the source halves' own gate-to-drain tunnelling with `vgp` at rest near `vdd`,
the same as while the loop runs. At fast the nominal leakage window on the extracted core reads -0.1043 pA at the
bench tolerances and -0.1054 pA at ten times tighter ones (`abstol`, `chgtol`, `gmin` and `reltol` each divided by
ten). At slow the cancellation loop still settles through the window, and `vrep - iin` drifts by 3.94, 4.10 and
4.25 mV at 0, 50 and 100 pA (`make settling`). The 50 pA step lies 10 uV from the line through the other two, so
the settling adds an offset and no nonlinearity.

## Model

`model/fesca_model.py` gives the output at the end of a window of length T as

    vout(T) = vcm + Vos + Qinj / Cf + (1 / Cf) * integral of (Isense + Ires(vout)) dt - Qsettle / Cf
    Qsettle = Crep * (Vbal - V0) * (1 - exp(-T / tau)),   tau = Crep / Gloop

Ires is the residual leakage, signed like the sense current and a function of temperature, supply and `vout`.
Qinj is the charge that the main gate's opening leaves on Cf, a function of the gate's edge time and of the level
at which it switches. Qsettle is the charge that the cancellation loop puts into `iin` while `vrep` settles from
its level V0 at the window start to its balance Vbal, which matters at slow, where the loop settles through the
window. The spread of one reading is kT/Cf and the OTA's noise over the window.

In the second range Cr joins Cf behind the `iin` switch and the `y` gate:

    vout(T) = vcm + Vos + Qinj / (Cf + Cr) + (1 / (Cf + Cr)) * integral of (Isense + Ires(vout) + Irange(vout)) dt
              - Qsettle / (Cf + Cr) + (Cr / (Cf + Cr))^2 * Isense * R(vout) - Isense * Rlag

Irange is the range circuit's own current into `iin`, which the cancellation does not see. R is the series
resistance of the `iin` switch and the `y` gate, which delays Cr's share of the charge. Rlag covers the fall of
`iin` while the OTA follows the ramp of `vout`, with the charge that this fall draws from the sense source's
2 pF. At 5 nA the ramp is 500 V/s, and the term is about 0.4 mV.

The `model` bench (`model/bench.py`) fills every parameter at its corner from block runs of the same netlist as the
other benches (the extracted core, OTA and bias block since e9b6444), then runs the transistors'
own 10 ms window at 50 pA and 0.5 ms second-range window at 5 nA, and prints `error_mv` and `error_hi_mv`, the
distances between model and transistors. A block run fails if ngspice exits with an error, prints an error line,
or falls back to a transient operating point.

| Block run | Deck | Parameters |
|---|---|---|
| start of a window, 1 ns and 100 ns gate edges, and `vcm` at 0.35 V | `tb/model_short.sp` | Cf from a 2 nA ramp, Vos, Qinj against edge time and level, V0 |
| operating points with `vout` held at 0.3, 0.58 and 0.86 V and `vrep` pinned at its zero-current level, at 0, 27 and 70 C and 1.08, 1.2 and 1.32 V | `tb/model_op.sp` | Ires, Vbal, Gloop and the capacitance of `vrep` (from `.ac`) |
| the same operating points with the range switches on, and a 1 nA test current around the range path | `tb/model_op_hi.sp` | Irange, R |
| start of a second-range window with a 5 nA ramp | `tb/model_short_hi.sp` | Cf + Cr, Rlag |
| `.noise` of the integrate and reset phases | `tb/noise.sp` | window noise |
| 10 ms window at 50 pA on transistors | `tb/model_window.sp` | the figure that the model is held to |
| 0.5 ms second-range window at 5 nA on transistors | `tb/model_window_hi.sp` | the second range's figure |

The `model_records` bench, which runs the `model` bench's blocks on finer grids, printed the following in
`make records` at 22c7c06, with the extracted core, OTA and bias block.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Cf (pF) | 2.0049 | 2.2037 | 1.8070 |
| Vos, `vout - vcm` with the gates closed (mV) | 0.127 | 0.040 | 0.816 |
| Qinj (fC) | 0.45 | 0.28 | 0.63 |
| Ires at the window start (pA) | 0.007 | 0.006 | -0.031 |
| Qsettle / Cf (mV) | 0.29 | 0.42 | 0.15 |
| kT/Cf, rms (uV) | 45 | 41 | 51 |
| OTA noise over the window, rms (uV) | 489 | 484 | 521 |
| vout(T) at 50 pA, model (V) | 0.54948 | 0.52667 | 0.57757 |
| vout(T) at 50 pA, transistors (V) | 0.54950 | 0.52663 | 0.57785 |
| `error_mv` | 0.020 | 0.039 | 0.277 |
| Cr (pF) | 8.019 | 8.816 | 7.222 |
| Irange at the window start (fA) | 0.20 | 0.18 | 1.01 |
| R at the window's end (kOhm) | 15.1 | 103.6 | 8.2 |
| (Cr / (Cf + Cr))^2 Isense R, 5 nA (mV) | 0.048 | 0.331 | 0.026 |
| Isense Rlag, 5 nA (mV) | 0.427 | 0.409 | 0.473 |
| vout(T) at 5 nA, second range, model (V) | 0.54916 | 0.52684 | 0.57732 |
| vout(T) at 5 nA, second range, transistors (V) | 0.54926 | 0.52696 | 0.57741 |
| `error_hi_mv` | 0.095 | 0.116 | 0.083 |

`make records` runs the same bench with the temperature and supply lists refined to 10 C and 60 mV steps and
prints the model's records: residual leakage over 0 to 70 C and 1.08 to 1.32 V, the transfer curve from 0 to
100 pA in 5 pA steps, and the output noise spectrum (`doc/runs/model_records.txt`, made at commit 22c7c06). The model's full-scale step is 0.49887, 0.45356 and 0.55430 V at typical, slow and fast, against
0.49899, 0.45355 and 0.55483 V of the `chain` bench at 43833d0, and its INL is at most 0.0017 % against 0.0055 % on
transistors. The model carries no term for the
OTA's gain against `vout`, which is the likely part of the difference. The records cover the first range, and
`--records` keeps the second range's tables on the 3 by 3 grid.

## Sequencer

The sequencer runs at 50 kHz. A frame is acquire 2, integrate 500, sample 1 and reset 2 cycles (505 cycles, 10.10
ms), or 30 cycles (0.60 ms) with 25 integrate cycles in the second range, and after power-down the two
synchroniser edges in `fesca_ctrl` and 5 wake cycles come first. The choice of
the clock rate is recorded in `doc/design_review.rst`.

`rtl/fesca_seq.sv` has 18 flops: a 9-bit count, the two gate drives, `ready`, the injector enable, the range flop
`range_hi` and two synchroniser stages each for `cancel_en` and `range`. The range flop loads only on edges that
start and end with both gates closed, and the integrate count is chosen by the range flop, never by the
synchroniser. `tb/fesca_seq_tb.sv` checks it in Icarus against a reference model that steps through the frame and
models the synchronisers and the range flop, taking each window's length from its own range flop. The stimulus
asserts `pd` in every state, changes `cancel_en` and `range` in every state and at random, places a change of
`range` in each wake, reset and acquire cycle, in the sample cycle and in the last integrate cycle, in both
directions, and runs back-to-back frames, and every output, `range_hi` included, is compared at every clock. It
fails unless both ranges ran windows and some window saw the synchroniser differ from the range flop at the
acquire edge. `tb/fesca_seq_reset_tb.sv` starts the sequencer from unknown registers and from eight random
register states with `range` at X, 0 and 1, and counts the output samples that are X or Z after the reset, and
any synchroniser or range flop that is not cleared. `tb/sequencer.sh` runs
both as the `sequencer` bench.

`flow/run.sh` takes `fesca_seq` through the kit's stock OpenROAD flow (platform `ihp-sg13g2`, `sg13g2_stdcell`) into
`build/flow`, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 5 % derate, the clock at
50 kHz, fill cells without decaps and the clock-tree and track settings that the kit needs. It then writes the
routed netlist as kit subcircuits with the extracted net capacitances (`build/flow/fesca_seq.sp`), which the
`supply` bench runs in place of `d_cosim`. The `flow` bench reads the route log and DRC report and times the final
database with OpenSTA, one corner per session.

The rail `vdd_seq` is switched by a 20 um header and held through each clock edge by 14 pF of `cap_cmim` in
`fesca_ctrl`, which may sit over the sequencer's rows. `tb/rail_dip.sp` runs `fesca_ctrl` and the routed sequencer
without the analog blocks from the release of `pd` past the first window's start, and the `supply` bench runs the
whole top with the routed sequencer on the same rail. The lowest rail comes at the window's start, where the count
loads seven of its nine bits, and the dip there is the `rail_dip` row. The bench also prints the largest dip of
the wake and acquire edges. The 256 to 255 step, where all nine bits and the borrow toggle, lies outside any
bench, and its dip is estimated from the charge per toggle. In a run of the `rail_dip` deck at fast that wrote
`vdd_seq` (by hand, on c6fc817), the falling edges, where only the clock tree switches, dipped the rail by 24 to
28 mV, a rising edge with the sequencer still held in reset by 27 mV, the wake and acquire edges by 32 to 48 mV and the window's start
by 73 mV. Its 46 mV above the clock's own share come from about eight toggles, 6 mV each, so the nine bits and the
borrow of the 256 to 255 step give about 27 + 10 x 6 = 87 mV, a margin of 1.4 to the 120 mV bound. That estimate
was made on the sequencer of 83 cells, before the range flop and its synchroniser were added.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| dip at the window's start (mV, bound 120) | 52 | 41 | 70 |
| margin to the bound | 2.3 | 2.9 | 1.7 |
| margin at the 256 to 255 step, estimated on the 83-cell sequencer | | | 1.4 |
| rail at `rstn_seq`'s rise (V) | 1.186 | 1.070 | 1.299 |

These are the `rail_dip` runs of the `signoff run` at 3558671, where the largest wake or acquire edge dipped the
rail by 37, 29 and 51 mV. The header's width sets little: three times the width with 7 pF gave 110 mV at fast and 10 pF gave 85
mV. Each edge draws up to about 1 pC at fast, so the header alone, which is 1.4 kOhm at slow, cannot feed it
over a 5 ns edge.

The routed sequencer's figures below come from `make flow` and the `flow` bench in the same run.

| Figure | Value |
|---|---|
| cells, without fill | 96 |
| core, die | 100 by 100 um, 140 by 140 um (the platform's power ring needs a core of about 100 um) |
| routing and antenna violations | 0 |
| worst setup slack | 999.72 ns at slow, set by the 1000 ns bound on `cancel_en` and `range` |
| worst hold slack | 0.130 ns at fast |

## Layout

Three blocks are drawn, each by its own script from the kit's PCells with the shared helpers of `layout/draw.py`,
and `make layout` writes their GDS under `build/gds` and their pictures in `doc/img`. The figures are those of the
`signoff run` of each block's configuration, at 43833d0 for the core and e9b6444 for the others.

| Block | Script | Size (um) | Area (um2) | Wiring (fF) | Transistors, extracted |
|---|---|---|---|---|---|
| `fesca_core` | `layout/fesca_core.py` | 358.4 by 66.7 | 23892 | 802.8 | 94 |
| `fesca_ota` | `layout/fesca_ota.py` | 94.5 by 31.2 | 2948 | 103.5 | 28, 4 of them dummies |
| `fesca_bias` | `layout/fesca_bias.py` | 58.0 by 29.8 | 1728 | 98.2 | 24, 4 of them dummies |

In the core, five device rows, each with a Metal3 routing channel under it, sit left of Metal4 spines, Cf and
Crep sit right of them, and the second range's Cr, as two 51.6 um squares, stands at the right end. The split
below was measured on 3558671. Since 43833d0 the 40 um sink halves and 24 um loads make the rows about 60 um
longer, a fifth row makes the core 6.6 um taller, and the device part is about 14,200 um2.

| Part | Width (um) | Area (um2) | Share |
|---|---|---|---|
| device rows, channels and spines | 149.2 | 8970 | 50.7 % |
| Cf and Crep | 37.7 | 2267 | 12.8 % |
| Cr, with its gap | 107.5 | 6463 | 36.5 % |

The MIM plates cover 6754 um2 (Cf 1329, Crep 99 and Cr 5325 um2), 38 % of the core. The rows still carry long
Metal3 channels, and rows that abut and share their rails would roughly halve the device area.

![fesca_core layout](doc/img/fesca_core_layout.png)

| Group | Placement |
|---|---|
| main and replica gates | each device as two 0.15 um fingers, each on its own diffusion, dummy A B B A dummy in the NMOS and PMOS rows; the second half is mirrored so the two `vrep` strips face each other |
| end dummies | every terminal on the row's rail, never on `iin` or `vrep` |
| injector sink and source halves | A B B A, each finger on its own diffusion; the sink halves 1 by 40 um as two 0.5 um fingers each |
| error amplifier | input pair A B B A between its cascodes in its own well on `tail`, mirror load A B B A in a row of its own |
| OTA-input dummy | two 0.5 by 1 um fingers in their own well on `dummys`, drain left and gate contact below, as the OTA's input fingers are drawn |
| wide devices | the injector's source-drive diode (five 2 um fingers) and the OTA-input dummy's source (ten 2.1 um fingers) in NWell islands under 3 um tall with an ntap at each end, below a vdd rail outside any well |
| Cf, Crep | `cap_cmim`, top plate on `iin` and on `vrep` |
| range switch and its dummy | thick-oxide NMOS, `iin` switch and `vrep` dummy side by side in the middle of the injector sink group, same orientation, each on its own diffusion between tied-off thick dummies, so `iin` and `vrep` carry equal junctions (0.34 um2, 2.68 um) |
| clamps, `vout` gate | thick-oxide clamps and the gate's NMOS at the right of the NMOS row, its PMOS as eight fingers at the end of the first PMOS row |
| Cr | two 51.6 um squares of `cap_cmim`, top plate on `rx`, bottom plate on `ry` |

The kit's DRC deck finds no error and LVS matches. Every bench of `signoff/fesca.toml` simulates the extracted
core. Extraction leaves 4.6 fF between `iin` and `vout` and 0.4 fF between `vout` and `vrep` (3558671).

![fesca_ota layout](doc/img/fesca_ota_layout.png)

The OTA has an NMOS row under a PMOS row, with the Miller network right of the spines.

| Group | Placement |
|---|---|
| input pair | four 0.5 by 1 um fingers A B B A (A `xpin1` on `inn`, B `xpin2` on `inp`), each on its own diffusion, drain left and gate contact below, between dummies on `tail`, in a well of its own on `tail` |
| mirror loads | cascode A B, load A B B A, cascode B A between 4/1 um dummies on `vss` (A `xnload1` and `xncasc1`, B `xnload2` and `xncasc2`), the second half mirrored |
| second stage | `xndrive` and `xncasc3` beside the mirror group |
| PMOS mirrors | `xpbias`, `xptail` and `xpload` in a well on `vdd` beside the input pair |
| Miller network | `rhigh` in six 24.4 um stripes, then the 30 um square `cap_cmim` with its top plate on `mid` |
| supplies | `vdd` and `vss` spines over the whole height, for the level above |

![fesca_bias layout](doc/img/fesca_bias_layout.png)

| Group | Placement |
|---|---|
| mirror units | one NMOS row, dummy O D D C D D O dummy, 1 by 4 um fingers (O the OTA's two units, D the diode's four, C the core's one) |
| cascodes | the row above, the same order in 4 by 1 um fingers about the same centre line, with the gate-line switch and the series power-down switches at its ends |
| pull-ups | the two PMOS pull-ups in one well on `vdd` at the top |

The macro's floor plan, which is not drawn yet, places the OTA beside the core with its input pair and the core's
OTA-input dummy facing each other in the same orientation, so that the two matched devices are as close as two
cells allow.

## Crossings

The short block benches also run outside CI at the crossings that the specification's ranges allow, with
`make crossings`. The crossings are corners of `tb/crossings.toml`, which includes the locked limits and is kept out
of `signoff/` so that CI does not run it. Where only the supply crosses, the passives stay with their transistor
corner.

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| `slow_hv` | ss | 1.32 V | 0 C | wcs |
| `fast_lv` | ff | 1.08 V | 70 C | bcs |
| `slow_bcs` | ss | 1.08 V | 0 C | bcs |
| `fast_wcs` | ff | 1.32 V | 70 C | wcs |

The crossings come from `doc/runs/crossings.txt` and the three normal corners from `doc/runs/blocks.txt`, both made
by `make crossings` before the clock moved to 50 kHz, so their leakage windows have the 20 us acquire and the 1 us
step of that time, and they were not rerun. In those runs `fesca_ota`, `fesca_bias` and `fesca_ctrl` were schematics, and every bench that holds the core
(`ota_loop`, `leakage`, `cancel_loop`) simulates its extracted netlist. The leakage window is the nominal sample alone. Every block works at every
crossing, and no row is missed there.

| Bench | Figure | Typical | Slow | Fast | `slow_hv` | `fast_lv` | `slow_bcs` | `fast_wcs` |
|---|---|---|---|---|---|---|---|---|
| `ota_loop` | phase margin (deg) | 83.4 | 95.5 | 68.9 | 96.5 | 68.3 | 77.2 | 85.4 |
| `cancel_loop` | phase margin (deg) | 96.4 | 93.3 | 92.3 | 93.0 | 92.5 | 93.6 | 92.2 |
| `leakage` | residual (pA) | -0.049 | -0.098 | -0.104 | -0.124 | 0.036 | -0.084 | -0.102 |
| `leakage` | Cf (pF) | 2.005 | 2.205 | 1.805 | 2.205 | 1.805 | 1.806 | 2.204 |
| `bias` | `ib_ota` into the OTA's diode (nA) | 53.3 | 52.5 | 55.8 | 53.3 | 55.0 | 52.5 | 55.8 |
| `bias` | `ib_core` into the core's diode (nA) | 26.7 | 26.3 | 27.8 | 26.7 | 27.4 | 26.3 | 27.8 |
| `bias` | `ibias` level (V) | 0.182 | 0.248 | 0.103 | 0.248 | 0.103 | 0.248 | 0.103 |
| `bias` | supply current, active (nA) | 0.013 | 0.0001 | 0.87 | 0.0001 | 0.87 | 0.0001 | 0.87 |
| `bias` | `ib_ota` in power-down (pA) | 2e-5 | 2e-7 | 0.016 | 2e-8 | 0.020 | 2e-7 | 0.016 |
| `bias` | `ib_core` in power-down (pA) | 4e-5 | 3e-8 | 0.041 | 4e-8 | 0.051 | 3e-8 | 0.041 |
| `bias` | supply current, power-down (nA) | 0.067 | 0.001 | 2.22 | 0.003 | 2.18 | 0.001 | 2.22 |
| `ctrl` | `pd` release to `rstn_seq` (us) | 14.01 | 14.01 | 14.00 | 14.01 | 14.01 | 14.01 | 14.00 |
| `ctrl` | worst driver low level (uV) | 0.48 | 0.61 | 0.55 | 0.34 | 0.73 | 0.82 | 0.40 |
| `ctrl` | worst driver high level under `vdd` (uV) | 1.4 | 1.8 | 5.5 | 1.1 | 2.2 | 2.2 | 5.5 |
| `ctrl` | `vout` pull-down on, 0.86 V (uA) | 29.7 | 14.7 | 45.3 | 34.3 | 24.4 | 14.7 | 45.3 |
| `ctrl` | `vout` pull-down off, 0.86 V (fA) | 22 | 1.2 | 2738 | 1.2 | 2738 | 1.2 | 2738 |
| `ctrl` | supply current, power-down (nA) | 0.047 | 0.004 | 0.60 | 0.019 | 0.25 | 0.004 | 0.60 |

The drivers' levels are taken with the `seq_*` inputs at the opposite of their isolated values during power-down,
so the power-down column also shows that the isolation holds. At fast the bias block draws 2.2 nA in power-down.
It was not split by device, and the likely path is its lv NMOS output stacks, which then have `vdd` across them.
The power-down row holds at typical alone, where the block draws 0.067 nA.

## Simulation time

Seconds of each run in the CI run of 5bd8d11, which was pinned to two cores (`taskset -c 0,1 bash .ci/run` on a
fresh clone beside the project, with an empty HOME, while the other six cores were idle). The sign-off tool ran
two runs at a time, each with one thread, so a run's wall time is its CPU time. The times are taken from the times
its files were written. The 30 mismatch samples of each `leakage` set are summed, and the `model` bench counts its
block and window runs. `flow` and `sequencer` read or simulate in about a second each. Every bench of
`signoff/fesca.toml` held the extracted core, OTA and bias block.

| Bench | Time-out (min) | Typical | Slow | Fast |
|---|---|---|---|---|
| `chain` | 75 | 591 | 672 | 661 |
| `chain_hi` | 15 | 62 | 63 | 51 |
| `range_change` | 45 | 303 | | |
| `wake` | 40 | | 355 | |
| `supply`, with the routed sequencer | 45 | 582 | | |
| `rail_dip`, with the routed sequencer | 25 | 295 | 327 | 264 |
| `cancel` | 40 | | | 5 |
| `leakage`, `signoff/fesca.toml` (30 samples) | 30 | | | 77 |
| `model` | 20 | 89 | 92 | 81 |
| `noise`, `ota_loop`, `ota_loop_hi`, `cancel_loop` | | 6 or less | 6 or less | 6 or less |

The whole `.ci/run` took 41.9 minutes of wall time on the two cores (2513 s), under the 60 minutes that the
sign-off must keep: 38.6 minutes for the rows of `signoff/fesca.toml`, 1.0 for its seven faults and 1.8 for the
three configurations of the drawn blocks with their DRC, LVS, benches and layout faults (the sign-off tool's own
check times), and the rest for the tests, the layouts and the sequencer's flow. The runs in `signoff/fesca.toml`
add up to about 4615 CPU seconds and its faults to about 115; with the drawn blocks' configurations, the layouts
and the flow the CPU total is about 83 minutes. The same `.ci/run` of 4621947 took 53.4 minutes (3202 s), with
about 5860 CPU seconds in `signoff/fesca.toml` (`chain` at typical 887 s). Only the Makefile's record targets,
this README and the datasheet changed between the two commits, so the benches were the same and the difference
lies in the machine between the two runs. On a machine about 1.8 times slower per core the same benches took
72.8 minutes at c6fe1af and 71.3 minutes at 47d351e, over the 60 minutes; `doc/failures.rst` ("Two-core time on
a slower machine") gives the runs, and the bound stays open in `signoff/pending`. The 8-core wall time was not
measured; the longest run, one `chain`, sets it at about 12 minutes.

Outside CI, `make sigma` takes about 1570 CPU seconds (24 sets of 30 schematic samples), `make sigma-proof` about
780 (9 sets on the extracted core), `make inventory-extracted` about 60, and `make sense` about 3400 for its nine
runs.

The three `chain` runs are about 46 % of the CPU. Most time steps of a whole-macro run fall in the few nanoseconds
after each clock edge, where the clock pad's tail holds the step short, and device evaluation takes 88 % of the
CPU (`doc/runs/stretch.txt`, `make stretch`). The whole-macro decks bound the step at 5 us, and `supply` and
`rail_dip` at 0.05 us, which sets most of their steps. Every time-out is at least three times its run's time
here, and a blank one is the sign-off tool's default. `make phases` (93 runs) took about 100 minutes on five cores
beside a CI run, before these changes.

CPU seconds of one `signoff sim` each in `make crossings`, ngspice and measurement together, as the records give them.
The machine was shared with other runs, so equal runs can differ by up to a factor of 1.8.

| Bench | Typical | Slow | Fast | `slow_hv` | `fast_lv` | `slow_bcs` | `fast_wcs` |
|---|---|---|---|---|---|---|---|
| `ota_loop` | 9.0 | 5.8 | 5.4 | 6.3 | 5.8 | 8.1 | 5.7 |
| `leakage` (nominal sample) | 20.6 | 16.1 | 25.0 | 19.2 | 19.7 | 18.4 | 23.5 |
| `cancel_loop` | 4.3 | 4.2 | 5.8 | 4.7 | 4.5 | 4.4 | 4.5 |
| `bias` | 1.2 | 1.2 | 1.3 | 1.3 | 1.4 | 1.3 | 1.3 |
| `ctrl` | 6.0 | 6.5 | 6.3 | 7.2 | 7.5 | 7.1 | 6.1 |

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for `d_cosim` and the drawn blocks' layouts, and runs the `chain` bench at typical, printing the full-scale step and INL |
| `make check` | the measurement tests (pytest), then the layout and the sequencer's flow, then `signoff run` on each configuration in `signoff/`, then the open items |
| `make layout` | the GDS of the core, the OTA and the bias block under `build/gds` and their pictures in `doc/img` |
| `make review` | the design-review runs, recorded in `doc/runs` |
| `make inventory-extracted` | each device's current into `iin` and `vrep` on the `cancel` bench at fast, extracted layout against schematic, with runs that separate the causes (`doc/runs/inventory.txt`) |
| `make crossings` | the short block benches at the normal corners and the crossings, recorded in `doc/runs` |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow`, with its SPICE netlist |
| `make sequencer` | the sequencer's Icarus testbench and reset test, outside the sign-off |
| `make records` | the model's records at the three corners (`doc/runs/model_records.txt`) |
| `make offset` | the output offset at 0 pA over 30 mismatch samples at typical (`doc/runs/offset.txt`) |
| `make stretch` | the first 1 ms of `chain` at typical with ngspice's time points, iterations and CPU time (`doc/runs/stretch.txt`) |
| `make phases` | `pd` released at eight phases of the clock and a runt point on the `wake` and `rail_dip` benches at three corners, and `pd` pulses on `rail_dip` (`doc/runs/phases.txt`) |
| `make sense` | the `wake` bench with the kit's NMOS as the sense device at three corners, with `pd` released at 28, 30 and 37.3 us (`doc/runs/sense.txt`) |
| `make range` | the second range's `chain_hi` bench at three corners, the transfer curve of the datasheet (`doc/runs/chain_hi.txt`) |
| `make sigma` | the residual's sigma at fast split by source on the core's schematic, every group's mismatch alone with the all-on run's draws (`doc/runs/sigma.txt`) |
| `make sigma-proof ATTEMPT=name` | the residual of the extracted core at fast over seeds 1001 to 1008, pooled, with the upper 90 % bound of its sigma, appended to `doc/runs/sigma.txt` under the attempt's name |
| `make plots` | the datasheet's plots in `doc/img`, from the records, `doc/runs/chain_hi.txt` and the typical `chain` run of `make`; installs matplotlib |

The project needs ngspice 45 with `d_cosim` and Icarus Verilog (`ivlng`), KLayout, Magic and Netgen, OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off tool. `signoff run` runs every bench at the corners
and mismatch samples that the locked limits name and holds each figure to its row. Its last line decides: only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | circuits, one block a file |
| `rtl/` | sequencer |
| `layout/` | the layout scripts of the drawn blocks and their shared helpers |
| `tb/` | ngspice benches, named as the figures they print, the sequencer's Icarus testbenches and the crossings configuration |
| `fesca_meas/` | measurement code that turns bench tables into figures |
| `tests/` | pytest tests of the measurement code, the model and the flow's readers; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits copy and the open items |
| `model/` | the Python model and its command bench |
| `flow/` | the sequencer's OpenROAD flow script, constraints and netlist converter |
| `doc/` | datasheet, design review, design failures, recorded runs, plots and their generator |

# FESCA

FESCA is a hard macro for IHP SG13G2 that measures the leakage of a switched-off power domain. A scaled sense
device sinks 0 to 100 pA from the summing node `iin`, and a two-stage Miller OTA integrates that current on a
2 pF `cap_cmim` (Cf) for a 10 ms window. The output `vout` rises from 0.3 V by up to 0.5 V, and the chip's ADC
samples it on the rising edge of `ready`.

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
            +----------- main gate -----------+
            |                                 |
            |     vrep --- replica gate ------+
            |      |  \-- Crep, OTA-input dummy
            |      v
            +--> error amplifier --> injectors: sink and source halves into iin and vrep
                                                  (fesca_core)
   ibias o--> fesca_bias --> OTA and core currents, off in power-down
   clk, pd, cancel_en o--> fesca_ctrl <--> fesca_seq (sequencer) --> switch drives, ready o
```

## Blocks

| Block | File | Contents |
|---|---|---|
| `fesca` | `ip/fesca.sp` | top level, the sequencer co-simulated through `d_cosim` |
| `fesca_ota` | `ip/fesca_ota.sp` | two-stage Miller OTA, PMOS input pair in `sg13_lv`, 450 nA |
| `fesca_core` | `ip/fesca_core.sp` | main and replica gates, Cf, Crep, OTA-input dummy, error amplifier, injectors |
| `fesca_tgate` | `ip/fesca_tgate.sp` | transmission gate, used twice |
| `fesca_erramp` | `ip/fesca_erramp.sp` | five-transistor PMOS-input error amplifier, 10 nA |
| `fesca_injector` | `ip/fesca_injector.sp` | class-B injectors with separate sink and source drives |
| `fesca_bias` | `ip/fesca_bias.sp` | mirrors from the 100 nA `ibias`, power-down gating |
| `fesca_ctrl` | `ip/fesca_ctrl.sp` | pad buffers, reset synchroniser, sequencer rail header, isolation, drivers, `vout` pull-down |
| `fesca_seq` | `rtl/fesca_seq.sv` | sequencer: wake, acquire, 1000-cycle integrate, sample, reset |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | the only supply; `pd` must be high while it ramps |
| `vss` | ground | 0 V | |
| `iin` | analog input | held at `vcm` | summing node; the sense device sinks 0 to 100 pA |
| `vcm` | analog input | 0.3 V | OTA reference, gate load only |
| `ibias` | analog input | 0.1 to 0.25 V | 100 nA into an NMOS diode |
| `clk` | digital input | CMOS | 100 kHz sequencer clock |
| `pd` | digital input | CMOS | power-down, high active, asynchronous |
| `cancel_en` | digital input | CMOS | 1 in use; 0 parks the injectors (loop open); taken only while both gates are closed |
| `vout` | analog output | 0.3 to 0.86 V | into the ADC's 1 pF sampling switch; pulled to `vss` in power-down |
| `ready` | digital output | CMOS | high for one cycle at each window end; low in power-down |

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for `d_cosim` and runs the `chain` bench at typical, printing the full-scale step and INL |
| `make check` | the measurement tests (pytest), then `signoff run signoff/fesca.toml`, then the open items |
| `make review` | the design-review runs, recorded in `doc/runs` |

The project needs ngspice 45 with `d_cosim` and Icarus Verilog (`ivlng`), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off tool. `signoff run` runs every bench at the corners
and mismatch samples that the locked limits name and holds each figure to its row. Its last line decides: only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | circuits, one block a file |
| `rtl/` | sequencer |
| `tb/` | ngspice benches, named as the figures they print |
| `fesca_meas/` | measurement code that turns bench tables into figures |
| `tests/` | pytest tests of the measurement code; inputs written here are in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits copy and the open items |
| `doc/` | design review, design failures and recorded runs |

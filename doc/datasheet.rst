FESCA datasheet
===============

FESCA is a hard macro for IHP SG13G2 that measures the leakage of a switched-off power domain. A scaled sense
device sinks 0 to 100 pA from the summing node ``iin``, and a two-stage Miller OTA integrates that current on a
2 pF ``cap_cmim`` (Cf) for a 10 ms window. ``vout`` starts each window at ``vcm`` (0.3 V) and rises by 5 mV per
pA, so a full-scale current gives a 0.5 V step for the chip's ADC, which samples ``vout`` on the rising edge of
``ready``. There is no trim. A second range for microamp domains, selected by the ``range`` pin, takes 0 to
10 nA: an 8 pF range capacitor (Cr) joins Cf and the window is 0.5 ms, so the full-scale step is again 0.5 V.

Every current into ``iin`` other than the sense current is an error. The largest are the leakage of the reset
switch across Cf and the gate tunnelling current of the OTA's input device. A replica transmission gate joins a
0.15 pF replica capacitor (Crep) to ``vout`` exactly as the main gate joins ``iin`` to ``vout``, so both gates
see the same drain-source voltage through the window, and the replica node ``vrep`` also carries a
current-biased dummy of the OTA input device. A 10 nA error amplifier compares ``vrep`` with ``iin`` and drives
class-B injectors whose matched halves feed both nodes. The loop holds ``vrep`` fixed, so the current that it
injects equals the replica node's leakage, and the matched half cancels the same leakage at ``iin``. The
technique follows *Leakage Current Cancellation Technique for Low Power Switched-Capacitor Circuits* (Wong,
Hossain, Walker, ISLPED 2001), section 3.2.

Block diagram
-------------

::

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
                                                  (fesca_core, drawn)
   ibias o--> fesca_bias --> OTA and core currents, off in power-down
   clk, pd, cancel_en, range o--> fesca_ctrl <--> fesca_seq (sequencer on vdd_seq) --> switch drives, ready o

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - ``fesca_ota``
     - two-stage Miller OTA, PMOS input pair in ``sg13_lv``, 450 nA
   * - ``fesca_core``
     - main and replica gates, Cf, Crep, OTA-input dummy, error amplifier and injectors, drawn in common centroid,
       and the second range's Cr with its T-switch
   * - ``fesca_bias``
     - mirrors from the 100 nA ``ibias``, off in power-down
   * - ``fesca_ctrl``
     - pad buffers, reset synchroniser on ``vdd``, header of the sequencer rail ``vdd_seq``, isolation, gate
       drivers and the ``vout`` pull-down, all thick-oxide devices
   * - ``fesca_seq``
     - sequencer in ``sg13g2_stdcell`` on ``vdd_seq``, 18 flops

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 52

   * - Port
     - Direction
     - Level
     - Function
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - the only supply; ``pd`` must be high while it ramps
   * - ``vss``
     - ground
     - 0 V
     -
   * - ``iin``
     - analog input
     - held at ``vcm``
     - summing node; the sense device sinks 0 to 100 pA, or 0 to 10 nA in the second range
   * - ``vcm``
     - analog input
     - 0.3 V
     - OTA reference, gate load only
   * - ``ibias``
     - analog input
     - 0.1 to 0.25 V
     - 100 nA into an NMOS diode, which keeps sinking it in power-down
   * - ``clk``
     - digital input
     - CMOS
     - 50 kHz sequencer clock
   * - ``pd``
     - digital input
     - CMOS
     - power-down, high active, asynchronous
   * - ``cancel_en``
     - digital input
     - CMOS
     - 1 in use; 0 parks the injectors and opens the loop; taken only while both gates are closed
   * - ``range``
     - digital input
     - CMOS
     - 0 first range, 1 second range; taken only while both gates are closed; power-down selects the first range
   * - ``vout``
     - analog output
     - 0.3 to 0.86 V
     - into the ADC's 1 pF sampling switch; pulled to ``vss`` in power-down
   * - ``ready``
     - digital output
     - CMOS
     - high for one cycle at each window end; low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - supply ``vdd`` (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - 0
     - 27
     - 70
   * - sense current, first range (pA)
     - 0
     -
     - 100
   * - sense current, second range (nA)
     - 0
     -
     - 10
   * - sense source capacitance (pF)
     -
     - 2
     -
   * - ``ibias`` (nA)
     -
     - 100
     -
   * - ``vcm`` (V)
     -
     - 0.3
     -
   * - ``clk`` (kHz)
     -
     - 50
     -
   * - ADC sampling capacitance on ``vout`` (pF)
     -
     - 1
     -

The figures below were simulated at three corners: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives
and HBT wcs) and fast (ff, 1.32 V, 70 C, passives and HBT bcs). The crossings of these ranges (slow at 1.32 V,
fast at 1.08 V, and each process corner with the other passive corner) were run on the short block benches and
are listed in the README.

Frame timing
------------

The sequencer counts ``clk`` cycles of 20 us. Every output changes on a rising edge of ``clk`` and leaves a flop.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - State
     - Length (cycles)
     - Main gate
     - Replica gate
     - Injectors, ``cancel_en`` = 1
     - ``ready``
   * - power-down
     -
     - closed
     - closed
     - parked
     - 0
   * - wake
     - 2 synchroniser edges, then 5
     - closed
     - closed
     - enabled
     - 0
   * - acquire
     - 2
     - closed
     - open
     - enabled
     - 0
   * - integrate
     - 500, or 25 in the second range
     - open
     - open
     - enabled
     - 0
   * - sample
     - 1
     - open
     - open
     - enabled
     - 1
   * - reset
     - 2, then acquire
     - closed
     - closed
     - enabled
     - 0

A frame is 505 cycles (10.10 ms). The window runs from the main gate's opening edge to the rising edge of
``ready``, which is 500 cycles (10.000 ms). In acquire the replica gate opens first, so the cancellation loop returns to its
linear range while the main gate still holds ``iin``. ``cancel_en`` passes a two-flop synchroniser and changes the
injector enable only on a clock edge that both starts and ends with both gates closed, because a change with the
replica gate open would move Crep's charge into ``iin``.

In the second range a frame is 30 cycles (0.60 ms) and the window 25 cycles (0.500 ms). ``range`` passes its own
two-flop synchroniser into a range flop, which loads on the same closed-to-closed edges as the injector enable:
the 4 wake edges after the release and the one edge in each reset state. The range flop drives the range switches
and selects the count loaded at the acquire-to-integrate edge, so a window never changes range and its length
always matches its capacitor. A change of ``range`` takes effect in the first window whose reset state begins at
least two clock edges after the change. Power-down clears the flop, so the macro wakes in the first range until
the wake edges load ``range``.

Wake-up
-------

While ``pd`` is high the bias, the OTA and the core are off, the sequencer rail ``vdd_seq`` is switched off, the
injectors are parked and ``vout`` is pulled to ``vss``. Two synchroniser flops on ``vdd`` stay cleared by ``pd``
with their clock gated, and hold every sequencer flop in reset and every isolated output at its power-down value.
When ``pd`` falls they release the sequencer two ``clk`` edges later, where the first edge is the release itself
if ``clk`` is high then. After 5 wake cycles with both gates closed, 2 acquire cycles follow and the first window
starts, 150 to 170 us after ``pd`` falls. At slow the first window at 100 pA lands within 0.0081 % of
full scale of a settled one (see the table of results).

A real leaking domain stops conducting in power-down, because ``iin`` is held at ground. The ``wake_sense``
bench takes the kit's lv NMOS of 0.5/4 um as the sense device, drawing from time 0 through power-down and on. Its
gate level is found in the operating point by an identical device whose drain is held at 0.3 V and whose drain
current is held at exactly 100 pA. The bench fails a run whose operating point needed ngspice's transient fallback
or whose current over the first window is more than 1 % away from 100 pA. The table gives ``make sense`` at commit
0ba2ccc (``doc/runs/sense.txt``), on the extracted core, OTA and bias block with ``fesca_ctrl`` as a schematic.
Every figure but the wake time is the same, to the digits given, for ``pd`` released at the bench's 28 us and at 30 and
37.3 us, and the wake times are 154, 152 and 165 us.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Gate level of the sense device (V)
     - 0.0151
     - 0.1019
     - -0.0954
   * - Current in the last 10 us of power-down (pA)
     - 0.013
     - 0.0012
     - 0.24
   * - Drain above ground in the last 10 us of power-down (uV)
     - 4.3
     - 0.43
     - 76
   * - Current over the first window (pA)
     - 100.01
     - 100.00
     - 100.04
   * - First window against the second (% of full scale)
     - 0.0031 to 0.0032
     - 0.0041 to 0.0042
     - 0.0000 to 0.0001

.. image:: img/wake.png
   :alt: vout and ready from power-up through the first two windows

The figure shows ``vout`` and ``ready`` of the ``chain`` bench at typical from power-up, from ``signoff sim
signoff/fesca.toml chain --corner typical`` at commit 92e8c94 (the extracted core, OTA and bias block, with the
control block as a schematic and the sequencer co-simulated), plotted by ``make plots``. The first window integrates 0 pA and the second 25 pA.

Results
-------

Unless named otherwise, every figure comes from ``signoff run signoff/fesca.toml --only spec`` at commit 43833d0.
The benches of that run hold the extracted netlists of the drawn core, OTA and bias block, with the control block
as a schematic, and every analog block is transistors. The residual leakage row is the specification's at fast,
1.32 V and 70 C, the supply rows at typical and the wake-up rows at slow, 1.08 V and 0 C.
The supply rows are the current of ``vdd`` and leave out the 100 nA into ``ibias``.

.. list-table::
   :header-rows: 1
   :widths: 34 16 9 9 12 20

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
   * - Full-scale step at 100 pA, ``vout - vcm`` sampled by the ADC (V)
     - 0.49 to 0.51 typical, 0.43 to 0.58
     - 0.4990
     - 0.4535
     - 0.5548
     - extracted blocks, ``chain``
   * - INL over 0 to 100 pA, endpoint line (% of full scale)
     - at most 0.5
     - 0.0049
     - 0.0055
     - 0.0040
     - extracted blocks, ``chain``
   * - Residual input-referred leakage, mean and 3 sigma of 30 mismatch samples (pA)
     - -3 to 3 (stretch -1 to 1)
     -
     -
     - -0.330 to 0.347
     - extracted blocks, ``leakage``
   * - Cancellation ratio, open-loop over residual leakage, nominal devices
     - at least 10
     -
     -
     - 44.6
     - extracted blocks, ``cancel``
   * - Input-referred current noise over the window, estimate from ``.noise`` (pA rms)
     - at most 0.2
     - 0.101
     - 0.109
     - 0.097
     - extracted blocks, ``noise``
   * - Supply current, active (uA)
     - at most 0.8
     - 0.679
     -
     -
     - extracted blocks and routed sequencer, ``supply``
   * - Supply current, power-down (nA)
     - at most 5
     - 0.744
     -
     -
     - extracted blocks and routed sequencer, ``supply``
   * - Power-down release to first window start (us)
     - at most 200
     -
     - 154
     -
     - extracted blocks, ``wake``
   * - First window at 100 pA against the settled one (% of full scale)
     - at most 1
     -
     - 0.0081
     -
     - extracted blocks, ``wake``
   * - Integrator loop phase margin, worse phase (deg)
     - at least 45
     - 81.1
     - 92.7
     - 66.7
     - extracted blocks, ``ota_loop``
   * - Cancellation loop phase margin (deg)
     - at least 45
     - 91.3
     - 92.4
     - 84.6
     - extracted blocks, ``cancel_loop``
   * - Model against transistors, end-of-window output at 50 pA (mV)
     - at most 2
     - 0.020
     - 0.039
     - 0.277
     - model and extracted blocks, ``model``
   * - Output offset at 0 pA, mean and sigma of 30 mismatch samples (mV)
     -
     - 0.94, 3.77
     -
     -
     - extracted core, ``make offset`` at the 100 kHz frame

The sequencer passes its Icarus testbench with 0 mismatches over 8755 compared clock cycles and its reset test
with 0 unknown outputs, and its routed layout has no routing or antenna violation, 999.7 ns of setup slack and
0.133 ns of hold slack over the slow and fast corners with a 5 % derate (the same run). With the OTA and bias
block as schematics, the residual rows of ``signoff/fesca_core.toml`` read -0.627 and 0.324 pA on the same set,
and the core has no DRC error and matches LVS. The 1 pA stretch also holds on eight further sets of 30 (see
Residual leakage).

The ``supply`` bench runs the routed sequencer on its rail behind the real header, with no tie, and the rail
dips by at most 70 mV at the window's start (see Sequencer). One condition of these figures is open: a ``wake``
run at slow with an ideal 100 pA held through power-down stops in the simulator when ``pd`` is still high at 52
us (see Simulation).

Transfer curve
--------------

.. image:: img/transfer.png
   :alt: step and INL against sense current at three corners

The step ``vout - vcm`` at the end of the window follows the sense current at 4.99 mV/pA at typical, and Cf's
corners set the slope elsewhere (2.20 pF at slow and 1.81 pF at fast, from the model bench). The curves are the
model's, in 5 pA steps (``make records``, ``doc/runs/model_records.txt``). The INL of the model is at most
0.0017 % of full scale. On transistors the ``chain`` bench measures the step at 0, 25, 50, 75 and 100 pA, and its
INL is given in the table of results.

Second range
------------

With ``range`` high the macro measures 0 to 10 nA, which covers domains that leak up to about 10 uA with a
sense device scaled about 1:1000. The range capacitor Cr (8.0 pF of ``cap_cmim`` at typical) joins Cf as a
T-switch. A thick-oxide NMOS joins ``iin`` to Cr's top plate, a clamp holds that plate at ``vcm`` in the first
range, and on the bottom plate a transmission gate joins ``vout`` and a second clamp holds ``vcm``. In the first
range both plates sit at ``vcm``, so Cr holds no charge and loads nothing, and the ``iin`` switch has only the
OTA's offset across it. Its junction on ``iin`` is matched by an equal dummy on ``vrep``. In the second range
the gain is 1/(Cf + Cr), 50 mV per nA over the 0.5 ms window, and the cancellation loop runs as in the first
range. The ``iin`` switch's own current and the series resistance of the range path are not cancelled. Both are
small, because the switch has a thick oxide and the path is about 100 kOhm at slow.

.. list-table::
   :header-rows: 1
   :widths: 34 16 9 9 12 20

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
   * - Full-scale step at 10 nA, ``vout - vcm`` sampled by the ADC (V)
     - 0.49 to 0.51 typical, 0.43 to 0.58
     - 0.4998
     - 0.4550
     - 0.5552
     - extracted core, ``chain_hi``
   * - INL over 0 to 10 nA, endpoint line (% of full scale)
     - at most 0.5
     - 0.0006
     - 0.0183
     - 0.0008
     - extracted core, ``chain_hi``
   * - First window after a change of range against a settled window (% of full scale)
     - at most 1
     - 0.0030
     -
     -
     - extracted core, ``range_change``
   * - Integrator loop phase margin in the second range, worse phase (deg)
     - at least 45
     - 82.7
     - 95.0
     - 68.2
     - extracted core, ``ota_loop_hi``
   * - Model against transistors, end-of-window output at 5 nA (mV)
     - at most 2
     - 0.094
     - 0.124
     - 0.097
     - model and extracted core, ``model``
   * - Current into ``iin`` from the range circuit, first range (fA)
     -
     - -0.19
     - -0.07
     - -0.89
     - schematic, ``make inventory``
   * - Current into ``iin`` from the range circuit, second range (fA)
     -
     - -0.43
     - -0.16
     - -2.1
     - schematic, ``make inventory``

The limits are the project's own. The change of range was run in both directions at 50 pA and 5 nA, and the
first window after each change read within 0.0000 % (up) and 0.0030 % (down) of full scale of a settled window of
the same range. The inventory holds the range circuit's ``iin`` side apart at the node voltages of the integrate
phase, and its ``vrep`` dummy carries -0.19, -0.08 and -0.95 fA in the first range.

.. image:: img/transfer_hi.png
   :alt: step and INL against sense current in the second range at three corners

The curves are the ``chain_hi`` bench's steps at 0, 2.5, 5, 7.5 and 10 nA on the extracted core (``make range``,
``doc/runs/chain_hi.txt``, at 239e584), and Cr's corners set the slope (10.0, 11.0 and 9.0 pF of Cf and Cr
together at typical, slow and fast, from the model bench).

Output offset
-------------

Every reading carries an offset, which is the OTA's offset, the main gate's injected charge, the residual leakage
over the window and the cancellation loop's settling charge. At 0 pA and typical the end-of-window output lies 0.94
mV above ``vcm`` on average, with a sigma of 3.77 mV over the 30 fixed-seed mismatch samples (``make offset``,
``doc/runs/offset.txt``, extracted core, recorded at the 100 kHz frame with its 20 us acquire and not rerun).

Residual leakage
----------------

.. image:: img/residual.png
   :alt: residual leakage against temperature at three supplies and three corners

The residual leakage is the current other than the sense current that Cf integrates, signed like the sense current.
The figure gives it at ``vout`` = 0.3 V against temperature at 1.08, 1.2 and 1.32 V for each process corner, from
the model's operating points (``make records`` at 22c7c06, ``doc/runs/model_records.txt``, which take the
extracted blocks' operating points). At both ends of the output range (0.3 and 0.86 V) it lies between -0.081
and +0.047 pA. On the extracted blocks at fast the cancellation loop leaves 0.005 pA of a summed leakage into
``iin`` of 2.23 pA with the loop opened (``cancel``).

Most of what the loop cancels is gate tunnelling. At fast the main gate's PMOS and the parked source half each
pass about 1 pA from their gates at ``vdd`` into ``iin`` through a 1 V lv overlap, the OTA input about 0.35 pA
and the error amplifier's input about 0.5 pA (``make inventory``, schematic). Their copies on ``vrep`` match them,
and each sink half then carries all of ``vrep``'s leakage, about 3 pA. The error amplifier's inputs drain into cascodes
whose gates follow its output, so both inputs see the same drain voltage whatever the loop's state.

The spread over mismatch comes from the sink pair. ``make sigma`` runs the schematic core at fast on seeds 2001
and 2002 of 30 samples with all mismatch on, and again with one group's deviations alone, on the same draws
(``doc/runs/sigma.txt``, 43833d0).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14

   * - Group
     - Sigma (pA)
     - Share of the variance
   * - Injector sink halves, 1 by 40 um
     - 0.103
     - 64 %
   * - Main and replica gates
     - 0.061
     - 23 %
   * - Injector source halves
     - 0.027
     - 4.5 %
   * - Error amplifier loads
     - 0.025
     - 3.6 %
   * - Error amplifier pair, cascodes and tail
     - 0.022
     - 3.0 %
   * - Bias mirrors
     - 0.017
     - 1.7 %
   * - OTA input against the core's dummy
     - 0.010
     - 0.6 %
   * - Every other device
     - 0.013
     - 1.0 %
   * - All on (root sum of squares of the groups 0.129)
     - 0.129
     -

On the extracted core at fast (``make sigma-proof``), eight sets of 30 samples with seeds 1001 to 1008, fixed
before the sink halves and loads were resized, give means of -0.016 to -0.111 pA and sigmas of 0.119 to 0.208 pA,
and every set lies within -0.70 and 0.56 pA at its mean and three sigma. The 240 samples pooled give a sigma of
0.161 pA, whose upper 90 % confidence bound is 0.171 pA. Before the resizing the same sets gave 0.312 pA, with a
bound of 0.331 pA, and three of them missed the 1 pA stretch.

The kit's mismatch cards vary the threshold, mobility, width and length of each device, not its oxide thickness or
overlap length, on which tunnelling depends exponentially. The tunnelling pairs on ``iin`` and ``vrep`` are the
main and replica gates' PMOS, the source halves, the OTA input against its dummy and the error amplifier's two
inputs, together about 3 pA at fast on each node. Their mismatch in silicon is not in these figures, and is a limit of the
model. Thick-oxide gates and source halves would take 2.6 pA of it away, but they also leave an open loop under
the 0.5 pA that a cancellation ratio of 10 needs at the bench's resolution (``doc/runs/thick_oxide.txt``).
The extracted netlist carries the kit's ``pre_layout=0``, which shortens the lv overlap by about 9 nm and takes
about a third off the overlap tunnelling, so the extracted figures carry less of it than the schematic's
(``make inventory-extracted``).

Noise
-----

.. image:: img/noise.png
   :alt: output noise density in the integrate phase at three corners

The output noise density in the integrate phase comes from ``.noise`` with ``vout`` held at 0.3 V. ngspice has no
periodic noise analysis and its devices are silent in transient, so the noise of a window is an estimate. It
weighs this spectrum by the difference of the output across the window and adds the sampled noise of the reset,
and the table of results gives it referred to the input. The model puts the spread of one reading at 491, 486
and 523 uV rms at typical, slow and fast, of which kT/Cf is 41 to 51 uV (``make records`` at 22c7c06).

Layout of the cancellation core
-------------------------------

.. image:: img/fesca_core_layout.png
   :alt: layout of fesca_core

The core is drawn by ``layout/fesca_core.py`` from the kit's PCells and measures 358.4 by 66.7 um (23892 um2),
with 802.8 fF of extracted wiring and 94 transistors (``signoff run signoff/fesca_core.toml`` at 43833d0). Five
device rows with their channels sit left of the Metal4 spines, Cf and Crep right of them, and the second range's
Cr, two 51.6 um squares of ``cap_cmim``, at the right end. The main and replica gates are two 0.15 um fingers each,
every finger on its own diffusion, in dummy A B B A dummy rows with the end dummies on the rails. The injector's
sink halves (1 by 40 um, as two 0.5 um fingers each) and source halves, and the error amplifier's input pair and
its cascodes, are A B B A, and the amplifier's 1 by 24 um loads have a row of their own. The second range's
``iin`` switch and its ``vrep`` dummy are thick-oxide devices side by side in the middle of the sink group, in
the same orientation and each on its own diffusion, so ``iin`` and ``vrep`` carry equal junctions. The long sink
halves and loads set the rows' length. The kit's DRC deck finds no error, LVS matches, and every bench simulates
the extracted netlist (capacitance only).

Layout of the OTA and the bias block
------------------------------------

.. image:: img/fesca_ota_layout.png
   :alt: layout of fesca_ota

The OTA is drawn by ``layout/fesca_ota.py`` and measures 94.5 by 31.2 um (2948 um2), with 103.5 fF of extracted
wiring and 28 transistors. Its input pair is four 0.5 by 1 um fingers in A B B A order, each on its own diffusion,
between dummies in a well of its own on ``tail``, and the mirror loads and their cascodes form one common-centroid
group between dummies in the NMOS row. The zero resistor is ``rhigh`` in six stripes and the Miller capacitor a
30 um square of ``cap_cmim``. With the extracted OTA, and the bias block and core as schematics, the integrator
loop's phase margin is 82.3, 93.8 and 67.9 degrees at typical, slow and fast (``signoff run
signoff/fesca_ota.toml`` at e9b6444).

.. image:: img/fesca_bias_layout.png
   :alt: layout of fesca_bias

The bias block is drawn by ``layout/fesca_bias.py`` and measures 58.0 by 29.8 um (1728 um2), with 98.2 fF of
wiring and 24 transistors. The diode's four units, the OTA's two and the core's one sit in one row as
O D D C D D O between dummies, and their cascodes in the same order above them. The extracted block draws
0.065 nA in power-down at typical, and its outputs are within 0.02 % of the schematic's at every corner
(``signoff run signoff/fesca_bias.toml`` and ``tb/bias.sp`` at e9b6444).

The OTA's input device on ``iin`` and the core's OTA-input dummy on ``vrep`` are drawn alike, two 0.5 by 1 um
fingers each on its own diffusion, drain left and gate contact below. The macro's floor plan places the OTA
beside the core so that its input pair and the dummy face each other in the same orientation. Their gate currents
in the schematic inventory are given below (``make inventory`` at e9b6444). The kit's mismatch cards carry no
oxide term, so the spread of this pair in silicon is not simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Gate current (pA), ``vout`` at 0.3 V
     - Typical
     - Slow
     - Fast
   * - OTA input device, into ``iin``
     - 0.185
     - 0.080
     - 0.348
   * - OTA-input dummy, into ``vrep``
     - 0.201
     - 0.093
     - 0.340

Sequencer
---------

The sequencer is synthesised from ``rtl/fesca_seq.sv`` and routed by the kit's stock OpenROAD flow. It has
18 flops in 96 cells on a 100 by 100 um core. At 50 kHz setup slack is large, and hold is met with 0.13 ns
to spare at the fast corner. In power-down its rail ``vdd_seq`` is off. The rail is switched by a header in
``fesca_ctrl`` and held through each clock edge by 14 pF of ``cap_cmim`` over the sequencer's rows. It dips by
52, 41 and 70 mV at typical, slow and fast at the window's start, where the count loads (``rail_dip`` bench in
the ``signoff run`` at 3558671, schematic of ``fesca_ctrl`` with the routed sequencer). The 256 to 255 step, which
no bench reaches, was estimated at about 87 mV at fast from the charge per toggle on the sequencer before the
range flop was added. The ``supply`` bench runs its routed netlist as kit
transistors on that rail, so the active current includes the sequencer's own.

Simulation
----------

The macro's views need these ngspice options, which every bench of the project sets:

.. code-block:: none

   .option abstol=1e-14 chgtol=1e-18 reltol=1e-4 vntol=1e-9 gmin=1e-16 method=gear xtrtol=20

With ``chgtol`` at 1e-18 C, as every bench of the project sets it, ``vntol`` must be about 1e-9 V, because the
truncation test on a node near ground has only ``chgtol`` to allow, and 1 uV of Newton's scatter on a 2 pF sense
source is already 2e-18 C. With 100 pA through power-down the sense node sits microvolts under ground, and at
``vntol`` 1 uV ngspice stopped with "timestep too small" in the middle of a clock level. At ``abstol`` 1e-15 A the
board supply's 3 pA could not settle to its tolerance at a clock edge, and 1e-14 A leaves the leakage figures
unchanged.

``xtrtol`` is the truncation test's ``trtol`` under XSPICE, which otherwise lowers it to 1. At 20 instead of the
usual 7 the whole-macro benches take about a fifth fewer Newton iterations, while the steps of ``chain`` at
typical and of ``chain_hi`` at every corner moved by at most 10 uV, and the nominal leakage window and the rail
dip at fast did not move (``doc/failures.rst``).

Drive ``clk`` from a PWL source written out edge by edge rather than from a periodic PULSE source. In ngspice 45
a pulse's breakpoint can land a rounding error before its edge, and the source then never schedules the end of
the edge. The next step spans the whole edge, Newton diverges, and the kit's compiled device models restart every
shorter step from the diverged iterate until the step is too small. The project's board clock is written out by
``tb/board_clock.py``.

``make phases`` released ``pd`` at eight points of the clock period (on each edge, 10 ns before and after each
edge and in the middle of each level, spread over six periods) and 3 ns before the synchroniser's clock gate
sees a falling edge, with the sense current off and at 100 pA through power-down, at typical, slow and fast, on
c6fc817 (``doc/runs/phases.txt``, extracted core with the other blocks as schematics). Of the 54 ``wake`` runs,
49 gave a wake time of 151 to 171 us and a first window within 0.0036 % of full scale of a settled one. The five
others are the runs at slow with the ideal 100 pA through power-down whose ``pd`` was still high at 52 us, which
stopped there with "timestep too small". That case is open, and a real sense device, whose current stops in
power-down, runs through (see Wake-up). The routed sequencer behind its header, released at the same eight points
and after ``pd`` pulses of 20 and 100 us, held ``mrst``, ``rrst``, ``inj`` and ``ready`` at their power-down levels
until ``rstn_seq`` rose in all 30 runs, and its rail stood at 1.188, 1.071 and 1.301 V then. During the 100 us
pulse the rail decays through the sequencer's leakage, to 0.96 V at typical and to 5 mV at fast.

At ngspice's defaults (no ``.option`` line) the macro as delivered, with its sequencer co-simulated, ran the
``wake`` bench with 100 pA through power-down at slow, and with ``pd`` released on a rising edge at fast, and its
window steps moved by at most 24 uV, under 0.005 % of full scale. The routed sequencer behind its header, which
only the ``supply`` and ``rail_dip`` benches use, stopped within 70 ns of the release of ``pd`` at every corner,
and with only ``method=gear`` and ``reltol=1e-4`` at the first falling edge (``doc/runs/stops.txt``).


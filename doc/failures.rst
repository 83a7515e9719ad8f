Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at the corner named.

OTA gain with plain NMOS loads
------------------------------

The first OTA, with single ``sg13_lv_nmos`` 1u/2u mirror loads, reached only 58 to 63 dB of open-loop gain.
The lv NMOS gives a gm/gds near 30 in weak inversion, even at long length. Each load and the second-stage device
became a self-cascode (a wide 8u/1u or 16u/1u device stacked on the original), which gives about 93 dB at
typical and 80 to 83 dB at fast. At fast the stacked device of the second stage needed a 1.7 times higher current
density than the load to stay out of triode.

Zero-Vgs leakage of lv NMOS switches and limiters
-------------------------------------------------

With 0.3 V across it and its gate on its source, an lv NMOS passes 1.4 nA as 0.5u/4u, 2.3 nA as 0.5u/0.5u and
still 1.8 nA as 0.15u/4u at fast, 1.32 V and 70 C, against 62 pA and 35 pA for the 4 um devices at typical
(``make zero_vgs``, schematic, ``doc/runs/zero_vgs.txt``). A narrower device leaks no less at fast. Three parts
changed because of it. The bias block's power-down uses series switches
and PMOS pull-ups on the load diodes instead of a gate clamp alone. The injector's NMOS sink halves keep their
gates on ``vss`` and are throttled from their sources (net ``vgn``), because a gate driven to within 0.1 V of
``vss`` cannot turn them off at fast. The sink side's range is therefore set by zero-Vgs conduction and moves
about 230 times between corners, unlike the bias-derived range that the design review asked for; it still spans
more than twice the summed leakage at every corner (``doc/runs/injector.txt``).

Closed cancellation loop has no DC solution at slow
---------------------------------------------------

At slow every ``.op`` of the closed loop failed gmin and source stepping, and ngspice fell back to a transient
operating point without an error. In ``ota_loop`` that left ``vout`` at 0.965 V instead of 0.86 V and reported a
phase margin for a saturated stage. The AC benches now pin ``vrep`` through a bench-only 1e18 H inductor to a
source that a DC sweep sets to the level where the pin carries no current, so the operating point is the closed
loop's own.

Hold inductor resonance in the loop benches
-------------------------------------------

With the planned 1 TH hold inductor across Cf, the inductor and Cf resonate at 0.11 Hz. At fast the
cancellation loop's Tian probe then showed a false unity crossing there (phase margin 123 deg at 0.11 Hz). The
hold inductors are 1e18 H, which moves the resonance to about 0.1 mHz.

Simulation time of the whole chain
----------------------------------

With the first control block the clock drove about 100 transistors through the input buffer, a latch clock gate
and the synchroniser, and XSPICE lowered ``trtol`` to 1. A clock cycle took about 385 time steps at
``chgtol=1e-18``, so the 50 ms ``chain`` bench would have run for hours. Some runs also stopped with "timestep
too small" at a clock edge. ``xtrtol=7`` restores the usual ``trtol``, the sequencer takes ``clk`` from the pin
through its bridge, and a pass gate admits ``clk`` to the synchroniser only from the release of ``pd`` until
``rstn_seq`` rises. A cycle now takes about 130 steps.

Injector park and the error amplifier's offset at fast
------------------------------------------------------

The first park took ``vgn`` to ``vdd`` with an lv PMOS whenever ``cancel_en`` was low. Moving the park to ``vcm``
(an lv NMOS switch, so the ``iin`` sink half has no drain-source voltage in park) changed the open-loop window of
``cancel`` at fast only from -3.56 to -3.44 pA. The sink half itself passes 0.05 pA with ``vgn`` at ``vdd``. Of
the open-loop figure, 1.23 pA is the source half's own gate-to-drain tunnelling with ``vgp`` at rest near ``vdd``
(``make inventory``, ``parked_low_pa``), which is the same with the loop running. An earlier trial that held
``vgn`` at the replica node's level read -1.94 pA only because ``vrep`` follows ``vout`` up in that mode, so the
``iin`` sink half then sank current from ``iin``.

The old park PMOS also leaked about 2 nA into ``vgn`` at fast while the loop ran, and that current had been
centring the error amplifier. Without it ``vrep`` sat 6.9 mV under ``iin`` at fast, and the closed-loop residual
of the nominal leakage window rose from 0.12 to 0.33 pA, which left a cancellation ratio of 10.5. A forced current
into ``vgn`` showed about 23 fA of residual per mV of ``vrep - iin``, which is the voltage dependence of the
tunnelling and junction currents on both nodes. At fast ``vgn`` must sit 130 mV above the amplifier's load diode,
and the five-transistor stage has only about 25 dB of gain there. The fix is ``xbalance``, an lv PMOS 1u/0.13u
held off with its drain on ``vgn``. Its leakage is about 4 nA at fast and negligible at slow, so it moves the
amplifier's operating point only where the offset arises. The nominal leakage window then reads -0.011, -0.059
and -0.015 pA at typical, slow and fast, and the 30-sample set at fast gives 0.99 pA as mean plus 3 sigma
(``signoff sim signoff/fesca.toml leakage``, schematic).

First layouts of the cancellation core
--------------------------------------

The first runs of ``signoff run signoff/fesca_core.toml`` failed in these ways, each mended in
``layout/fesca_core.py`` or the core's schematic.

- LVS refused the schematic's ``cparasitic`` wire loads, which have no drawn counterpart. The core's schematic
  dropped them, since the extraction now gives the wiring.
- Evenly spaced tie positions fell on a 1 nm grid, and Magic snapped them. Positions are rounded to 10 nm.
- NBL.a (16 errors). The deck grows nBuLay under any NWell more than 3 um across, and in 3.45 um PMOS-row wells it
  joined each ``ntap1``'s own nBuLay into notched shapes under 1 um. The row wells are 2.8 um tall.
- M1.d (35 errors). Via landings of 0.21 by 0.29 um on 0.15 and 0.25 um fingers gave 0.061 um2 of Metal1 against
  0.09 um2. The landings are 0.44 um tall.
- M1.b (3 errors). Tie Metal1 that started 30 nm under the rail left a 90 nm notch. The rail covers each tie.
- LU.a (1 error). The input pair's own well had one tie, more than 20 um from its far device. Every separate well
  has a tie at both ends.
- M1.b (2 errors) on the 0.13 um PMOS of the amplifier centring, whose gate goes up to the rail. The gate strap
  left a Metal1 slit beside the source strip on the same rail. The two are joined.
- Coupling. With the capacitors above the rows, long parallel Metal4 jogs and adjacent tracks, extraction gave
  52 fF from ``iin`` to ``vout`` and 45 fF from ``vout`` to ``vrep``. The first adds 2.6 % to Cf and would pull
  the typical full-scale step to about 0.487 V. The second would inject about 2 pA into ``vrep`` during a 0.5 V
  ramp of ``vout``. The capacitors moved right of the spines and are reached on Metal5, ``vss`` tracks shield
  ``vout``, ``iin`` and ``vrep`` from each other, the gates and matched halves sit at the ends of their rows next
  to the spines, and tracks are 0.8 um apart. Extraction now gives 4.6 fF and 0.4 fF.

Simulation time with the extracted core
---------------------------------------

The extracted core has 183 devices and capacitors against 106 in the schematic, and a time step of the top level
costs about 1.4 times as much. ``chain`` at typical took 1847 CPU seconds against 1318 on the schematic. A clock
cycle still takes about 140 steps, about 100 of them in the 2 ns after each clock edge, where the 150 ps tail of
the clock pad holds the step near 50 ps. A larger ``xtrtol`` cut the steps of a 2 ms run by a quarter at 20 and by
a third at 50, but at 50 the Icarus shim reported time reversals and the run lost its windows, and a ``.options``
line in the deck does not override the one that the sign-off tool writes first. The benches keep ``xtrtol=7``.

A third set of trials ran 600 us of the top level at typical, which covers wake and 40 clock cycles
(``signoff sim`` on scratch copies of the chain deck). The run took 133 time steps a cycle, 30 of them in the
5 ns after the end of the rising ramp and 54 after the falling one. KLU instead of Sparse took 40 % longer.
``vntol=1e-5`` and ``1e-4`` in the deck left the count unchanged, so the tail is held by the capacitor charge
tolerance (``chgtol=1e-18``), which the pA figures need. A clock with smooth tanh edges and no breakpoints took
167 steps a cycle and stopped with "timestep too small" at the steepest shape tried. Slower ramps of 50 and
100 ns took 113 and 104 steps, and the clock driven straight onto the pin without the pad's resistance took 82.
None of these brings the sequencer benches under the budget, and the bench keeps its pad and 5 ns edges.

Planted faults in the OTA that the noise row misses
---------------------------------------------------

Three slips in ``fesca_ota`` were tried as the fault that moves a figure of the model. With the input pair at a
quarter of its area (0.5u/0.5u) the ``noise`` row read 0.159 pA at slow. With the tail at a tenth of its width
(a tenth of its current) it read 0.113 pA, and with the mirror loads at a tenth of their length 0.135 pA. The
pair's flicker noise is only part of the window noise, so none of these reaches 0.2 pA. The pair typed at the
kit's minimum length of 0.13 um, an eighth of its area, reads 0.2097 pA at slow and is caught. The three misses
stay as ``[[fault]]`` entries and are listed in ``signoff/pending``.

Routed sequencer on its switched rail
-------------------------------------

With the routed gate netlist on ``vdd_seq`` behind the header, every ``supply`` run stopped with "timestep too
small" at a clock edge, and a deck of the gates alone behind the header failed at the first falling edge of
``clk``. It failed the same way behind a 1 kOhm resistor, with 3.75 pF of ``cap_cmim`` on the rail,
with ``gmin`` at 1e-12, ``chgtol`` at 1e-14, ``abstol`` at 1e-12, trapezoidal integration, KLU and 50 ns clock
edges. Gates fed from an ideal rail ran further, to 57 us, and stopped there too at the default step. The whole
top ran through with a near-ideal rail and the step held to 0.1 us. The ``supply`` bench therefore ties ``vdd_seq`` to ``vdd`` through a bench-only 1 Ohm element while the
rail is on and holds the step to 0.1 us, which costs about 16 CPU minutes. The tie stands in
``signoff/pending``, because the specification allows no ideal element between the blocks and the rail's dip at
each edge goes unsimulated.

The header alone (1.4 kOhm at slow) feeds the rail's 200 fF of wiring, so each clock edge of the routed sequencer
draws its charge through it. A 2.4 pF ``cap_cmim`` on ``vdd_seq`` in ``fesca_ctrl`` as the rail's reservoir made
the ``supply`` bench stop at 62 us with "timestep too small" even with the tie, which then forms a time constant of
a few picoseconds with it, so the reservoir was taken out again. The rail's dip at each edge stays unsimulated and
open in ``signoff/pending``. The bench is that fragile: with the routed nets' extracted capacitances written as the
kit's ``cparasitic`` instead of plain capacitors, it stopped at 62 us in the same way, so the netlist keeps plain
capacitors, as extraction output usually is.

Simulation time on two cores
----------------------------

``.ci/run`` pinned to two cores took 126 minutes at the 100 kHz clock, over CI's limit of 120. The record of the
first 1 ms of ``chain`` at typical (``make stretch``, deck ``tb/chain_stretch.sp``, extracted core) shows where the
time goes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - 100 kHz clock
     - 50 kHz clock
   * - time points
     - 16519
     - 9881
   * - accepted, rejected
     - 15063, 1456
     - 8889, 992
   * - Newton iterations
     - 45998
     - 28797
   * - CPU time (s)
     - 53.1
     - 30.4
   * - of which device evaluation (matrix load, s)
     - 45.9
     - 26.4

Both were ``signoff sim signoff/fesca.toml chain_stretch --corner typical``, the first at the 100 kHz sequencer
and deck timing, the second after the change to 50 kHz, while other runs shared the machine. ``make stretch`` on
the idle machine at b8929d0 gave the same time points and iterations in 40.4 CPU seconds
(``doc/runs/stretch.txt``), so CPU times of equal runs here differ by up to a third, and the counts are the figures
to compare. Device evaluation takes 87 % of the
CPU, and a clock cycle takes about 140 time points whatever its length, most of them in the few nanoseconds after
each edge, where the clock pad's 150 ps tail is followed down to the charge tolerance. Halving the clock rate
therefore nearly halves the cost of a window. A cap of 5 us or 10 us on the step instead of the 1 us print step
took 8.5 % fewer time points (9041) and 7 % less CPU, and the sequencer benches keep the 1 us step.

The leakage-window deck has no clock, and ``tran 1u`` had capped its step at 1 us, so every 10 ms window took at
least 10,000 time points. With the cap at 10 us, the nominal window at fast took 4.0 CPU seconds against 28.6,
its residual moved from -0.1043 to -0.1049 pA and Cf stayed at 1.8052 pF. Over the 30 mismatch samples at fast,
the mean plus 3 sigma moved from -1.0149 to -1.0132 pA and the largest sample from 0.8361 to 0.8360 pA, and the
set took 75 CPU seconds against 615. Ten times tighter tolerances had moved the nominal figure by 1.1 fA (``make
tolerance``), more than the cap does.

The ``cancel`` bench had run the sequencer through two frames (about 735 CPU seconds). It now runs two windows of
the leakage-window deck, with the injectors parked through ``inj`` and ``injb`` in the reset between them, in
about 6 CPU seconds. The sequencer's handling of ``cancel_en`` stays covered by its Icarus bench.

A first version of the two-window deck repeated the drives every frame with ``pwl ... r=0``. The repeat closed the
gates at 10.1 ms, inside the single-window decks' windows, and ngspice stopped at the second repeat (20.2 ms) with a
step of 6e-18 s, the rounding of the repeat time. The second window's edges are now written out, with the first
window's closing edge past the end of the single-window runs.

Wake bench at slow with the sense current on in power-down
----------------------------------------------------------

At the 50 kHz clock the ``wake`` bench at slow stopped with "timestep too small" at ``vboard#branch`` at a clock
edge while ``pd`` was still high, at 14.7 us in the sign-off run and at 22.0 us in a rerun of its deck by hand that stopped
at 40 us. The ``chain`` bench at slow, whose sense current is 0 in power-down, ran through. A wrapper
around the kit's compiled device models, which reports any evaluation with a value that is not finite, found none
in the failing run, so Newton failed on finite values. With 100 pA flowing through power-down, the main gate
holds ``iin`` on ``vout``, which the pull-down holds at ``vss``, and ``iin``, ``vout`` and the sense node sit a few
microvolts under ground. The bench now starts the sense current when ``pd`` falls. The first window's error then
read 0.0039 % of full scale against 0.0024 % at 100 kHz.

Newton divergence on the sequencer rail
---------------------------------------

The cause of the ``supply`` bench's failures on the header-fed rail lies in the simulator and the kit's model,
not in the netlist. A wrapper around the kit's compiled PSP model, which reports the first evaluation whose outputs
are not finite, was run on the ``supply`` bench without the tie (100 kHz clock, step held to 0.1 us). It ran
through the first 60 us and stopped with "timestep too small" at 252 us, 10 ns after a rising clock edge. At
that time point Newton swung ``vdd_seq`` further on every iteration (1.20, 1.16, 1.29, 1.13, 1.30, 1.11, 0.40,
1.52 V and on to 43 V, 214 V and 3.3e7 V), and at the 28th iteration the model returned NaN for
``xseq.xrep_rst$_dffe_pn1p_.XN14``, an lv NMOS of 0.74/0.13 um in an ``sg13g2_dfrbpq_1``, with its drain at
-3.2e8 V and its gate at 3.2e7 V. A lone device of that size returns finite values up to -1e6 V on its drain and
NaN from about -3e6 V. PSP has no voltage limiting, and ngspice restarts every shorter step from the last iterate
rather than from the last accepted solution, so once a NaN appears each retry starts from it until the step
reaches 1e-19 s. The node named in the message is the first NaN node in ngspice's order, which is why it has been
``vdd_seq``, ``xseq.net4`` or ``xdut.xbias.sdiode``.

Other trials gave the same picture. The routed gates behind 1 kOhm with an ideal clock ran through 40 us at both
0.5 ns and 5 ns edges. A lone flop on an ideal rail also produced NaN iterates during its operating point, which
gmin stepping recovered. Inverters, buffers, a delay gate, a multiplexer and a 4-input NOR gave none, and one lv
NMOS swept over plus and minus 3 V on every terminal stayed finite. A NaN written into a single Newton iteration
of an inverter and flop on an ideal rail at a quiet time stopped the run the same way, while a 1 A error in one
iteration was recovered from. The resistive rail makes the divergence more likely, because every cell's supply
becomes one shared unknown.

The ``supply`` bench therefore keeps its bench-only tie, and ``supply_rail_tie`` stays open. At the 50 kHz clock
the tied bench also stopped at the 62 us edge with the step held to 0.1 us (three runs, with ``pd`` released at 28
or 38 us and the tie applied from the start), and ran through with the step held to 0.05 us. ``tb/rail_dip.sp``
stands in for the rail's dip. At 50 kHz it stopped at the same 62 us edge at every corner with steps of about
1e-19 s, at step bounds of 0.1, 0.09 and 0.05 us and at a print step of 0.7 us, and ran through with that edge
moved by 0.5 us or by 3 ns, so its clock is the board's moved by 0.5 us. It runs ``fesca_ctrl`` with the real header and the routed sequencer with their wire
loads, and no analog block, over six clock edges. At the 100 kHz clock it gave dips of 246, 210 and 303 mV at
typical, slow and fast, which agrees with the first 60 us of the ``supply`` bench without the tie (193 to 246 mV
at the edges from 42 to 57 us). A dip of a fifth to a quarter of the supply is a design fault of the rail, which has
only 200 fF of wiring behind a 1.4 kOhm header. The row ``rail_dip`` bounds it at 120 mV and stands in
``signoff/pending`` until ``vdd_seq`` gets its decoupling.

Clock edges lost to the pulse source's rounding
-----------------------------------------------

``rail_dip`` on the board's clock, a periodic PULSE source with its first rising edge at 2 us, stopped at
62.0 us at every corner with "timestep too small", a last step of 6.25e-20 s and ``xctrl.pdn`` as the node.
The whole macro at fast, with 100 pA through power-down and ``pd`` released on the rising edge at 42 us, stopped
at the same edge, which is its second synchroniser edge. The time points of the failing run show the cause. The
last accepted point lies at 62 us less 1.36e-20 s, two rounding steps early. ngspice sets a pulse's next
breakpoint as the present time plus the wait to the next corner, so the rising edge's breakpoint carried the
rounding of the time point after the falling edge before it. At the early point the source computes its period
as floor((t - 2 us)/20 us) = 2 instead of 3 and asks for a breakpoint at the start of the next pulse, that is at
62 us again, which the simulator drops as within 100 rounding steps of the present time. The end of the rise at
62.005 us is then never scheduled, and the next step is bounded only by the step limit, so it spans the whole
5 ns edge. Newton diverges on that step, and every shorter retry starts from the diverged iterate, because the
kit's devices are compiled Verilog-A models that ngspice always linearises at the last iterate, with no
prediction from the accepted points. The step falls to an eighth of the smallest step.

A second source on an unconnected node with a corner 0.5 ns into that rise, and a step bound of 10 ns in place
of 0.05 us, each let the run through the edge. Trapezoidal integration, ``minbreak`` of 1e-12, 1e-21 and 1e-22
s, and ``itl4`` of 4, 6 and 100 stopped at 62 us as before, and so did 7 pF of ``cap_cmim`` on the rail over a
180 us run, while 2.4 pF over the old 70 us run went through by the step sequence alone. The board's clock is
now a PWL source written out to 60 ms by ``tb/board_clock.py`` with the same edges. A PWL breakpoint is the
present time plus the difference to the next corner, which is exact, so every corner is a time point. On it
``rail_dip`` runs through its 180 us at all three corners, and at typical without the rail's capacitor too. A chip-level
bench that drives the macro from a periodic PULSE source can meet the same stop at any edge.

Truncation test against Newton's tolerance near ground
------------------------------------------------------

The ``wake`` deck with 100 pA through power-down stopped at slow at 14.656 us, in the middle of a clock level,
with ``vboard#branch`` as the node. The step had fallen from 13 us over 2500 points. The sense current holds
``iin``, ``vout``, the sense node and the ADC's hold capacitor 1.3, 0.73, 2.8 and 0.73 uV under ground. At a node
near 0 V the truncation test on its charge has only ``chgtol`` (1e-18 C) to allow, while Newton stops at
``vntol`` (1 uV by default), and 1 uV on the 2 pF of the sense source is 2e-18 C. The test therefore reads the
iteration's own scatter as truncation error. With ``vntol`` at 1e-9 V the same deck ran through 45 us in 1704
points, and at 1e-8 V in 2780 points. The tighter ``vntol`` took the first 1 ms of ``chain`` at typical from 28576
to 29527 iterations, 3 % more, with the same time points to within 3, and the nominal leakage window at fast
still read -0.1049 pA.

Supply current under the model's scatter
----------------------------------------

With ``vntol`` at 1e-9 V the same deck stopped at slow at 22.0127 us, 7.7 ns after the end of a rising edge,
again at ``vboard#branch``. In the last 40 points the step cycled between 1e-16 and 8e-14 s while the board
supply's current sat at 3.3 pA and ``vdd``'s current moved by up to 9 pA between points about a mean of 57 pA.
Newton must settle each branch current to ``reltol`` times its value plus ``abstol``, 1.3 fA for ``vboard``,
which lies under the scatter of the summed device currents. Each of ``abstol`` 1e-14 A, ``chgtol`` 1e-17 C,
``gmin`` 1e-15 S and trapezoidal integration alone let the deck run through 45 us, which marks a stop on a
knife's edge. ``abstol`` is now 1e-14 A. The nominal leakage window at fast read -0.1049 pA at both ``abstol``
values, where ten times tighter tolerances had moved it by 1.1 fA (``make tolerance``).

Ideal sense current through power-down at slow
----------------------------------------------

In the phase sweep (``make phases``) the five ``wake`` runs at slow with 100 pA through power-down whose ``pd``
falls after 52 us (at 62.01, 71.99, 92, 97 and 107 us) stopped with "timestep too small" at 52.0448 us, 40 ns
after the falling edge at 52 us, at ``vboard#branch``, while every run released before that edge ran through.
Up to that edge the five runs are the same run, whatever their stop times. In the last
30 points of one of them the step cycled between 2e-14 and 5e-12 s, and the nodes that moved most were the
floating midpoints of the two NOR isolation gates in ``fesca_ctrl``, which sit at 1.214 V, above the 1.08 V
supply, and moved by 15 nV. ``iin``, ``vout``, the sense node and the ADC's hold capacitor stayed 1.3, 0.73,
2.8 and 0.73 uV under ground. The earlier stop of this kind at 22.0127 us ran through under each of four small
changes of the tolerances, so the cause is not settled. A real sense device does not hold these nodes under
ground: with the kit's NMOS as the sense device its current stops in power-down, its drain sits 0.4 uV above
ground at slow, and the run goes through (``make sense``). The ``wake`` bench therefore keeps the sense current
starting at the release, and the stop stands in ``signoff/pending``.

Spacing of the range capacitor's bottom plate
---------------------------------------------

The first DRC run of the drawn range circuit found one M5.f error, the ``ry`` Metal5 wire 0.55 um from Crep's
plate. The wire moved up by 0.2 um, and the next run was clean.

Model of the second range
-------------------------

The model's first second-range cut took the gain from Cf plus Cr, the range circuit's own current and the series
resistance of the range path, and still read 0.3 to 0.6 mV under the transistors at 5 nA. While the OTA follows a
500 V/s ramp, ``iin`` stands about 0.34 mV (typical) under its level at rest, and the sense node's 2 pF gives part
of that charge back to the window. In the first range the same ramp is a fiftieth as steep and the term is tens of
microvolts. The model now carries it as the sense current times a lag resistance taken from the same short run
as Cr, and ``error_hi_mv`` is about 0.1 mV at every corner.

Planted fault in the range circuit
----------------------------------

The first planted slip drew the x clamp's drain on ``iin``. In the first range that ties ``iin`` to ``vcm``
through the clamp's channel, and the ``noise`` bench's operating point then failed at slow, so the row was caught
by a run that gave no value rather than by its figure. The planted slip is now the iin switch and the x clamp on
each other's phase, which hangs Cr from ``iin`` to ``vcm`` in the first range. The noise row reads 0.2015 pA at
typical and 0.2089 pA at slow against its 0.2 pA limit (``tests/faults/range_gate_phase.patch``, hand runs of
the patched copy). The margin is small, because the OTA's own noise sets most of the row.

Two-core time after the second range
------------------------------------

``.ci/run`` of 16d0eee on a fresh clone pinned to two cores took 73.1 minutes, against the 60 minutes that the
sign-off had to stay under with the second range. The new benches add about 1300 CPU seconds (``range_change``
alone 607 s, three ``chain_hi`` 340 s, the model's second range about 80 s a corner), and every bench of the whole
macro runs slower than before: a ``chain`` took 1192 to 1369 s against 1066 to 1094 s at a1011e2. The first
12.4 ms of the chain at typical, run at d0d47a4 and with the range circuit side by side on two free cores, took
the same 97.5 thousand time points and 237 thousand Newton iterations, and 366 against 323 s, all of it in device
evaluation (matrix load 320 against 283 s). The range circuit and its isolation and drivers add 16 transistors to
the 152 of the whole macro, and each iteration evaluates them. Three trials on the time were made.

- The whole-macro decks bound the step at 5 us instead of the 1 us print step. A typical chain took 1202 against
  1323 CPU seconds, and its steps moved by at most 10 uV. This is kept.
- Without their 0.05 us bound, ``rail_dip`` stopped with "timestep too small" 1.5 ns after a falling clock edge at
  12.0015, 32.0015 and 62.0015 us (typical, slow, fast, at ``xctrl.pdn``), and ``supply`` at 122.001 us (at
  ``xdut.xbias.sdiode``). The bound stays.
- With the clock fed straight from its source, without the board's 1 kOhm and 50 fF pad, the first 1 ms of the
  chain took 23 % fewer time steps and 23 % less time, so about a quarter of the steps follow the pad's RC
  through the clock edges. The specification feeds clocks through a real source impedance, so the pad stays.

The two-core time stood in ``signoff/pending`` with its figure until the changes in the next section.

Extracted fingers and the truncation tolerance
----------------------------------------------

Nearly all of a whole-macro run is device evaluation, and a transistor costs the same in each iteration whatever
its width. Magic extracts every gate finger as its own transistor, so the extracted core had 126 against about
45 instances in its schematic. Hand runs of the first 1 ms of the chain at typical (the deck that ``make
stretch`` runs, on copies of the deck that the sign-off tool writes, one at a time on a free core) gave these
CPU times.

.. list-table::
   :header-rows: 1
   :widths: 70 15

   * - Deck
     - CPU (s)
   * - as written
     - 30.2
   * - the core's parallel fingers merged, one instance each (40 transistors)
     - 20.4
   * - only the OTA-input dummy's source, the injector's source-drive diode and the y gate merged
     - 25.5
   * - a second ``fesca_ctrl`` beside the first, held idle
     - 47.5
   * - the board's five ``rhigh`` resistors as plain resistors
     - 27.2

The OTA-input dummy's source (30 fingers of 0.5 um) and the injector's source-drive diode (20 fingers) match no
other device finger by finger. They are now drawn as ten 2.1 um and five 2 um fingers in NWell islands under
3 um tall, below a vdd rail that runs outside any well, and the extracted core has 91 transistors. The first
redraw kept the source's 15 um in eight 1.875 um fingers. Wide fingers carry less current per um than the
0.5 um reference fingers, so the dummy's bias fell from 84.2 to 60.7 nA at fast, the nominal leakage window at
fast moved from -0.017 to -0.113 pA on the schematic, and the 30 samples on the extracted core read -1.091 pA,
outside the stretch goal. Ten fingers of 2.1 um carry 83.5 nA at fast, and the samples read -0.966 and 0.738 pA.
The board's resistors stay the kit's ``rhigh``, as on every other bench.

The steps that follow each clock edge are set by the truncation test, and the benches had kept ``xtrtol`` at 7
(see Simulation time with the extracted core). At 20 the same 1 ms took 18537 Newton iterations against 23641
(21365 at 12), and ``chain_hi`` took 65, 80 and 73 s against 90, 103 and 92 s at typical, slow and fast (one
after the other on one core). With the 126-transistor core, the chain at typical read the same steps within
10 uV (full scale 0.49883 V, INL 0.0016 against 0.0018 %), ``chain_hi`` the same steps within 1 uV at every
corner, the nominal leakage window at fast -0.107 pA at both values and ``rail_dip`` at fast 69.58 mV at both.
No run reported a time reversal of the co-simulated sequencer. The benches now set ``xtrtol=20``. ``rail_dip``
and ``supply`` gained little, because their 0.05 us bound sets most of their steps.

With both changes and the longest project row first in ``signoff/fesca.toml``, the ``signoff run`` at 3558671
took 752, 865 and 747 s for the chain at typical, slow and fast (seven cores).
``.ci/run`` of 3558671 on a fresh clone pinned to two cores took 45.1 minutes, under the 60-minute bound.

First layouts of the OTA and the bias block
-------------------------------------------

The first runs of ``signoff run signoff/fesca_ota.toml`` and ``signoff/fesca_bias.toml`` failed in these ways.

- The OTA's ``vdd`` and ``vss`` spines each took only their rail's via stack, so each Metal4 stub was under the
  0.144 um2 of rule M4.d. Both supply spines now run the block's full height, which also gives the level above a
  place to join them.
- The ``rhigh`` PCell takes ``l`` as the length of one stripe, so ``l=150u`` with bends drew five stripes of
  150 um each. The zero resistor is now written in the schematic as the PCell draws it, ``l=24.435u b=5``, six
  stripes whose model length is 150.0 um, so its value did not change.
- In the bias block's pull-up row every ntap1 draws its own 1.48 um nBuLay square, and in a row 2.6 um wide the
  two squares stood 0.62 um apart, under the 1.5 um of rule NBL.b. The two pull-ups now sit 2.4 um apart, which
  puts the squares 1.54 um apart (2.0 um gave 1.14 um).

Planted OTA faults after the OTA was drawn
------------------------------------------

The OTA's five planted faults patched ``ip/fesca_ota.sp``. Once ``signoff/fesca.toml`` gave ``fesca_ota`` its
layout, every bench simulated the extracted OTA, which such a patch does not reach, so each fault would have
left every figure where it was. The split of the input pair and the loads into halves also stopped the patches
from applying. The five slips are now patches of ``layout/fesca_ota.py`` with ``build = "make layout"``, as the
core's range fault is, and their figures are those of the drawn OTA.

The OTA-input dummy and the OTA's input device
----------------------------------------------

The OTA's input devices are drawn as two 0.5 by 1 um fingers each, for their common centroid, while the core's
OTA-input dummy was one 1 by 1 um device. With the OTA's input still a single device and the dummy split first,
the dummy's gate current at fast fell by 0.06 pA in the schematic inventory, and the summed current into ``iin``
moved from 0.007 to 0.067 pA. The narrow fingers carry less gate current per um2 than the wide one, so the dummy
now copies the input device finger by finger, and with both split the sum is 0.015 pA at fast (``make
inventory``, schematic).

Fault builds side by side and the PCell library's temporary files
-----------------------------------------------------------------

In the ``signoff run`` of ``signoff/fesca.toml`` at e9b6444 the builds of ``ota_miller_cap`` and
``ota_tail_width`` failed with "No such file or directory" on ``bondpad_code_pre.py`` and
``via_stack_code_pre.py`` in the temporary folder. The kit's PCell library writes each preprocessed module there
under a fixed name, loads it and deletes it, and the sign-off tool builds its faults side by side, so one build
deleted a file that another was about to load. ``make layout`` now gives each KLayout run a temporary folder of
its own (``TMPDIR``).

Thick oxide beside the summing node and the cancellation ratio
--------------------------------------------------------------

The main and replica gates and the injector's source halves were moved to ``sg13_hv`` devices to take their 1 V
lv overlaps off ``iin`` and ``vrep``. That took the cancelled leakage at fast from about 3 pA to about 0.5 pA and
the residual's sigma from 0.33 to 0.05 pA, but ``cancel_ratio`` fell below 10 in each of three attempts (2.9,
6.1 and, on the extracted core, 6.1). The bench takes the closed loop as at least its 0.05 pA resolution, so a
ratio of 10 needs at least 0.5 pA of open loop, and the extracted open loop was 0.30 pA. The thick devices were
left out and the amplifier, sink and load changes landed with the lv gates (``doc/runs/thick_oxide.txt``).

The error amplifier's unequal drains
------------------------------------

With the thick gates in place the closed loop read +0.18 pA at fast on the schematic. The amplifier's ``iin``
input had its drain on the mirror diode (0.06 V) and its ``vrep`` input on ``out`` (0.23 V), and the lv PMOS's
gate-drain tunnelling follows the drain, so their gate currents parted by about 0.2 pA. The old design hid this
in ``xbalance``, which centred ``out`` with the off-current of a 0.13 um device. Both inputs now drain into lv
PMOS cascodes whose gates follow ``out``, so both drains sit one source-gate voltage above ``out`` (0.322 and
0.321 V at fast), and ``xbalance`` is gone.

Cf and the jogs of a taller core
--------------------------------

The longer sink halves and loads and the amplifier's cascodes made the device rows and channels taller, and
``layout/fesca_core.py`` stopped on its check that the ``vout`` and ``iin`` jogs fit beside Cf. Cf's height was a
fixed offset from Crep. It is now placed from the spines' heights, so that both jogs land beside its plate.

Thick PMOS in the core's rows
-----------------------------

The first drawing of the thick source halves and gate PMOS in the PMOS rows failed DRC on NBL.a, NBL.b and
pSD.b. The kit's thick PMOS PCell draws its NWell 0.62 um around the diffusion and its pSD 25 nm further than the
thin one, so the row's NWell grew past 3 um and the deck generated nBuLay in slivers, and the cover's pSD left
notches. The devices were moved into an NWell island with fingers under 1.7 um, and a 10-finger island then
failed LU.a (over 20 um to a tie). The thick devices left the design afterwards (see above).

A record target that passed on a failed run
-------------------------------------------

``make inventory`` piped its loop into ``tee`` without ``pipefail``, so a failed ``signoff sim`` still left the
target green. The loop now runs with ``set -o pipefail``.

The sense device's servo at slow
--------------------------------

``wake_sense`` at slow read 0.022 pA over its first window and exited 0. Its servo, a gain-2000 tanh stage, sat
in saturation, which gives Newton's method nothing to steer by, so gmin and source stepping failed and ngspice
fell back to its transient operating point. That short integration left the gate at the servo's -0.5 V bound
for the whole run. The gate level now comes from a copy of the device with its drain held at 0.3 V and its drain
current fed back to its gate node, and the post fails on the fallback and on a window current more than 1 % off
100 pA. Two steps on the way failed as well. Driving the copy's gate through the same controlled source as the
domain device failed the operating point at slow in the same way, and at typical the gate node, with no
capacitance of its own and the copy's drain charge fed back as a negative capacitance, ran away to -2.27 V. With
the copy's gate on the node but its gate current not returned, the copy read 100.14 pA at fast and the domain
100.18 pA. The gate node now has 1 pF, and the copy's gate current is returned.

Group-switched mismatch and the kit's mm_ok
-------------------------------------------

The budget's first way to switch a group's mismatch off was the kit's instance parameter ``mm_ok=0``. In this
ngspice a device with ``mm_ok=0`` skips its random draws, so every later device takes the draws of the one before
it and no two runs share their samples. The budget instead uses generated copies of the kit's device cards under
``build/sigma`` in which each drawn deviation is multiplied by a switch, so every draw is always made. Two routes to
those copies failed first. Kit cards placed in a schematic were rearranged by the sign-off tool, which collects a
subcircuit's ``.if`` lines as cards, and cards of the kit's own names placed through ``[spice] include`` come after
the kit's ``.lib`` lines, where ngspice ignores a second definition. The copies are included through ``[spice]
include`` under new names (``sg13_switched_*``).

Two-core time on a slower machine
---------------------------------

``.ci/run`` of c6fe1af on a fresh clone pinned to two cores, with an empty HOME and the other six cores idle, was
green in 72.8 minutes (4367 s), over the 60-minute bound, where the same benches had taken 41.9 minutes at 5bd8d11.
Only documents changed between the two commits, and the table of rows is the same. Each run took 1.5 to 2.6 times
as long (``chain`` at typical 1004 against 591 s), and ``chain_hi`` at typical, rerun alone on one idle core of the
same machine, took 113 against 62 s. The ``.ci/run`` of 47d351e, set up the same way on the same machine, was
green in 71.3 minutes (4276 s). The cause is the machine's speed per core, not the benches. No fix has landed
yet: the bound holds only on the faster machines, and it stays open in ``signoff/pending`` until the benches need
about a fifth less CPU.

Design review
=============

The architecture was reviewed before design work by readers who had no part in the plan and got only the
requirements and the plan. They worked concrete cases by hand with the kit's model cards and Liberty and ran no
simulation. The plan was fixed as below, and each finding is covered by the bench, test or run named in the last
column. Rows and benches are those of ``signoff/fesca.toml``; recorded runs are under ``doc/runs``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The switched sequencer rail wakes with no reset and no isolation. Its flops start unknown, a false integrate
       state can lift ``iin`` and the 2 pF source by 0.3 V (60 % of full scale on ``vout``), and ``ready`` can pulse
       at any count.
     - high
     - Two synchroniser flops stay on ``vdd``, cleared by ``pd`` with their clock gated. Their output holds every
       sequencer flop in reset and every isolated output at its power-down value until two clock edges after ``pd``
       falls. ``pd`` must be high while ``vdd`` ramps.
     - ``wake`` bench from power-down (rows ``wake_time``, ``wake_first_window``); the sequencer's Icarus reset test
       (row ``logic_reset``) starts from unknown registers and from eight random register states, and the
       sequencer bench asserts ``pd`` in every state (row ``logic_failures``).
   * - 2
     - One PMOS-input five-transistor output cannot drive the PMOS injector off. The source side always passes its
       limiter current, the net injection spans only 0 to +1.6 times the leakage, the loop rails and the
       cancellation ratio is about 1.
     - high
     - Separate NMOS and PMOS injector drives, offset so that one side is off at balance (class B). The PMOS
       drive rests near ``vdd`` and the NMOS drive works on the sink halves' sources, which shut when it reaches
       ``vrep``.
     - ``make injector``: net injected current against error-amplifier input at three corners, spanning plus and
       minus twice the summed leakage, with each half's standing current.
   * - 3
     - Zero-Vgs limiters sized at fast fall 20 to 40 times at typical and about 10^4 times at slow, far under the
       OTA input's gate current, so the loop rails and the typical full-scale step falls under 0.49 V.
     - high
     - Injector range sized against the summed leakage at every corner, and OTA input area near 1 um2. The source
       side's range comes from the bias. The sink side's does not: an lv NMOS cannot be turned off from its gate at
       fast, so the sink halves are throttled from their sources and their range follows zero-Vgs conduction
       (``doc/failures.rst``). It spans 2.2 pA at slow against 0.37 pA needed.
     - ``make inventory`` (each device's current into ``iin`` at three corners) and ``make injector``.
   * - 4
     - A dummy gate-driven from ``vrep`` follows the error amplifier's offset, and misses about 30 % of the OTA
       input's gate current (near 10 pA at 3 sigma).
     - high
     - The dummy is biased by its own copy of the input device's current with a free source.
     - Row ``residual`` over 30 mismatch samples at fast; ``make inventory`` records the dummy's current.
   * - 5
     - A 0 pA leakage window leaves the switch with no drain-source voltage, so channel leakage is not judged, and
       a slope converted with the typical 2.00 pF reads 11 pA of false residual at fast.
     - medium
     - Integrate 100 pA for 6 ms (``vout`` up by about 0.3 V), step the sense current to 0 with a real edge, fit the
       slope over the last 4 ms, and take Cf from the same run.
     - ``leakage`` and ``cancel`` benches; ``tests/test_integrator.py`` (known slopes, both polarities, a factor
       of 2, a swapped drive).
   * - 6
     - With both gates open no DC operating point exists with the OTA linear, so ``.noise`` and the loop gains
       describe a saturated amplifier.
     - medium
     - A bench-only 1 TH inductor and DC source across Cf hold ``vout`` at 0.3 V and 0.86 V and are open above
       1 uHz.
     - ``noise`` and ``ota_loop`` benches print ``vout`` at their operating points.
   * - 7
     - A ``cancel_en`` change mid-window moves up to 75 fC through the matched half into ``iin`` (37 mV on
       ``vout``).
     - medium
     - The sequencer synchronises ``cancel_en`` and applies it only while both gates are closed.
     - The sequencer bench changes ``cancel_en`` in every state and holds the injector enable to its reference,
       which lets it change only on an edge with both gates closed (row ``logic_failures``). The ``cancel`` bench
       parks the injectors in the reset between its two windows, as the sequencer does.
   * - 8
     - The active supply table does not close (765 nA against 800 nA with decap fill and the dummy), and
       ``d_cosim`` draws no current.
     - medium
     - Fill cells without decaps, sequencer budget 70 nA, dummy 75 nA with a 150 nA OTA tail (610 nA), and the
       routed gate netlist in the supply bench.
     - ``supply`` bench with the routed sequencer as kit transistors on ``vdd_seq`` (rows ``iactive``, ``ipd``).
       The bench ties the rail to ``vdd`` while it is on, which stands in ``signoff/pending``
       (``doc/failures.rst``).
   * - 9
     - Default ``chgtol`` (10 fC) and ``abstol`` (1 pA) are the size of the figures.
     - medium
     - ``abstol=1e-15 chgtol=1e-18 reltol=1e-4`` (with ``gmin=1e-16``) for every bench; the cancellation ratio
       uses magnitudes with 0.05 pA as its floor.
     - ``make tolerance``: the leakage run at ten times tighter tolerances.
   * - 10
     - The injector's transconductance grows with its current, so the cancellation loop's crossover rises toward
       the error amplifier's output pole at fast.
     - medium
     - Dominant pole at ``vrep``, the amplifier's output pole kept well above crossover at fast.
     - Row ``cancel_stability`` at every corner (``cancel_loop`` bench).
   * - 11
     - CI time was underestimated (84 CPU minutes before faults, 160 to 345 with them).
     - medium
     - Mismatch samples run one 10 ms window, the open-loop window runs only in the nominal ``cancel`` bench, and
       the cancellation fault aims at ``cancel_ratio``.
     - CPU time of each bench recorded in the README.

The plan's first claim that the loop acquires with both gates closed was wrong, since both amplifier inputs then
sit on ``vout``. The acquire state (main gate closed, replica gate open for two cycles) replaces it.

Review of the first landed circuit
----------------------------------

The landed circuit was read and run in a clean clone, and the plan of the next stages was read against the
specification. The table keeps the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With ``cancel_en`` low the park takes ``vgn`` to ``vdd``. The open-loop window at fast read -3.56 pA against
       -1.94 pA with ``vgn`` held at the replica node's level, so the park seemed to add 1.6 pA and to overstate the
       cancellation ratio.
     - high
     - ``vgn`` is parked at ``vcm`` through an lv NMOS switch, so the ``iin`` sink half has no drain-source voltage
       in park. The open-loop window then reads -3.44 pA. The -1.94 pA case sank current from ``iin`` through the
       sink half, because ``vrep`` follows ``vout`` up in park. The parked injector's 1.23 pA into ``iin`` at fast is
       the source half's gate-to-drain tunnelling at rest, the same as with the loop running. Removing the old park
       exposed the error amplifier's systematic offset at fast, which ``xbalance`` now removes
       (``doc/failures.rst``).
     - ``cancel`` at fast (row ``cancel_ratio``): 68.9 on the schematic (closed -0.016 pA, open -3.44 pA) and 25.1
       on the extracted core (closed -0.106 pA, open -2.65 pA), each from ``signoff sim signoff/fesca.toml cancel
       --corner fast``. ``make inventory`` records ``parked_low_pa`` and ``parked_high_pa`` at three corners
       (schematic).
   * - 13
     - At slow the cancellation loop (crossover 59 Hz) still settles through the window. ``vrep - iin`` drifts by
       about 5 mV, about 0.9 fC through the matched half each window.
     - medium
     - Kept, and shown not to bend the transfer curve. On the schematic the drift at 0, 50 and 100 pA was 4.990,
       4.983 and 4.976 mV. On the extracted core it is 3.94, 4.10 and 4.25 mV, which is linear in the sense
       current, and the 50 pA step lies 10 uV (0.002 % of full scale) from the line through the 0 and 100 pA steps.
       The part common to every window is an offset of each reading, and the model takes it as a term of its own
       from a block transient.
     - ``make settling`` (``doc/runs/settling.txt``, extracted core, slow); the model's settling term
       (``settling_mv`` of the ``model`` bench), and row ``model_agreement`` at slow.
   * - 14
     - The closed loop has no DC solution at slow, and ngspice falls back to a transient operating point without an
       error, so leakage taken from a plain ``.op`` is that of a railed loop.
     - high
     - Operating points are taken as ``inventory`` takes them, with ``vrep`` pinned at its zero-current level, and a
       log that shows a transient operating point counts as a failed run.
     - Row ``model_agreement`` at every corner. The ``model`` bench fails a block run whose log shows a transient
       operating point, and its operating points pin ``vrep``.
   * - 15
     - After finding 12 the cancellation ratio needs the closed-loop residual at fast under about a tenth of the
       open-loop figure. Shared diffusion in an ABBA row would give ``iin`` and ``vrep`` unequal junctions, which
       the replica cannot cancel.
     - high
     - Each finger of the main and replica gates and of the injector halves is drawn on its own diffusion, and the
       end dummies are tied to the rails, never to ``iin`` or ``vrep``. The amplifier centring of finding 12 brings
       the nominal residual at fast to -0.015 pA on the schematic and -0.104 pA on the extracted core.
     - ``cancel`` at fast after the repair and with the extracted core; row ``residual_core`` on the extracted core
       (``signoff/fesca_core.toml``).
   * - 16
     - ``fesca_ctrl`` is reached only by the benches that run the sequencer, so a planted fault there reruns the
       whole chain at every corner.
     - medium
     - The circuit fault is planted in ``fesca_ota`` (Miller capacitor typed at a tenth of its length) and is caught
       by ``ota_stability``, whose bench takes seconds.
     - ``[[fault]] ota_miller_cap`` in ``signoff/fesca.toml``. The fault that moves a figure of the model is the
       OTA input pair typed at the kit's minimum length (``ota_input_length``), caught by ``noise``. Three other
       OTA slips that the noise row misses stay as listed misses (``doc/failures.rst``).
   * - 17
     - A crossing kept as a new ``[[corner]]`` of ``signoff/fesca.toml`` would rerun every row without a corner
       list, the chain included.
     - medium
     - The crossings are corners of ``tb/crossings.toml``, outside ``signoff/``. A row missed at a crossing would go
       into ``signoff/fesca.toml`` with ``at`` on an existing corner, or into a small configuration of its own.
     - ``make crossings`` (``doc/runs/crossings.txt``); no row was missed there.
   * - 18
     - The last CI took 83 to 88 CPU minutes, and the drawn core, a second mismatch set, the model, the flow and
       the gate-level supply bench add to it on a machine that may have two cores.
     - medium
     - Every added bench is timed, the flow runs in ``make`` and its bench only reads reports, and CI is to stay
       under 140 CPU minutes. With the extracted core in every bench, the model, the flow and the routed
       sequencer in ``supply``, CI took 153 and, in a second run of the same code, 172 CPU minutes on 8 cores, so
       the budget is missed and stands in ``signoff/pending``.
     - CPU time of each bench and the total in the README; ``doc/failures.rst`` (simulation time with the
       extracted core).

Review of the drawn core, the model and the sequencer
-----------------------------------------------------

``.ci/run`` was run on a clean clone on 8 cores and pinned to two cores, and the routed sequencer's supply bench was
reduced to its smallest failing case. Findings 22 to 24 concern the second range and are not built yet. The table keeps the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - ``.ci/run`` took 126 minutes of wall time and 249 CPU minutes pinned to two cores, against CI's limit of 120.
       The four benches that run the sequencer took 82 % of the CPU, about 5,000 clock cycles a ``chain`` at about
       130 time steps a cycle.
     - high
     - The sequencer clock drops from 100 kHz to 50 kHz (below), which halves the cycles of every window.
       ``cancel`` runs its two windows from the leakage-window deck with the gates and the injector park driven
       from the bench, and the decks of that clockless window cap their step at 10 us instead of the 1 us print
       step (``doc/failures.rst``).
     - ``.ci/run`` on a fresh clone pinned to two cores (``taskset -c 0,1``) at 2f65814: 52.2 minutes and 102 CPU
       minutes, with each bench's time in the README.
   * - 20
     - With the machine's cores kept busy by other runs, every ``chain`` was still running at its 60-minute
       time-out and the sign-off failed.
     - high
     - Every bench needs less than a third of its time-out on a free core. The longest, ``chain``, took 1270 s
       in the two-core run, and its time-out is 75 minutes.
     - Time of each bench and its time-out in the README.
   * - 21
     - The routed sequencer behind the real header stops ngspice with "timestep too small" at a clock edge, so the
       ``supply`` bench tied ``vdd_seq`` to ``vdd`` through a bench-only element.
     - medium
     - The stops came from the board's clock and the tolerances (rows 25 and 26), not from the rail alone. With the
       clock written as a PWL source, ``vntol`` and ``abstol`` set for the macro and 14 pF on the rail, the
       ``supply`` bench runs without the tie.
     - ``supply`` bench without the tie (rows ``iactive``, ``ipd``); ``rail_dip`` (row ``rail_dip``).
   * - 22
     - In the second range the ``iin`` switch is on with about 1 V across its gate, and an lv gate would tunnel tens
       of pA into ``iin`` (1 to 4 mV over 0.5 ms on 10 pF). The ``y`` gate's resistance R delays Cr's charge, which
       reads as (Cr / (Cf + Cr))\ :sup:`2` times the sense current times R.
     - high
     - The ``iin`` switch is a thick-oxide NMOS of 1/0.45 um, 88 kOhm at ss, 1.08 V and 0 C, and the ``y`` gate an
       lv transmission gate of 2 and 4 um, at most 31 kOhm from 0.3 to 0.86 V there. The model carries the range
       circuit's own current into ``iin``, the series resistance and the ramp's lag.
     - Row ``model_agreement_hi`` (``error_hi_mv``) at every corner; ``make inventory`` prints the range circuit's
       current into ``iin`` in each range and the ``vrep`` dummy's (``doc/runs/inventory.txt``).
   * - 23
     - A change of ``range`` that reaches the synchroniser after the range flop's last loading edge would
       integrate the second range's count on 2 pF (1.25 V at 5 nA, into the rail) or the first range's count on
       10 pF, if the count followed the synchroniser.
     - high
     - The count loaded at the acquire-to-integrate edge is selected by the range flop alone, which loads only on
       edges that start and end with both gates closed.
     - ``sequencer`` bench (row ``logic_failures``): directed changes of ``range`` in every cycle of reset,
       acquire, sample and wake and in the last integrate cycle, in both directions, and at random, with the
       reference model taking the window length from its own range flop.
   * - 24
     - ``range_change`` at more than one corner would cost about 13 CPU minutes a corner and break the two-core
       time.
     - medium
     - ``range_change`` runs at typical alone, as one run: wake, a first-range reference window, two second-range
       windows and the first first-range window after the change.
     - The two-core time of ``.ci/run`` in the README: 45.1 minutes at 3558671, under the 60-minute bound, after
       73.1 minutes at 16d0eee (``doc/failures.rst``).
   * - 25
     - The whole macro stopped with "timestep too small" at fast at 62.0 us with 100 pA through power-down and
       ``pd`` released on a rising edge, and at slow at 22.007 and 14.66 us before ``pd`` fell. The decks passed
       only with moved stimuli.
     - high
     - Three causes, each found from the failing run's time points (``doc/failures.rst``). A periodic PULSE source
       loses the breakpoint at the end of an edge when the time point before it lands a rounding error early, so
       a step spans the edge and Newton diverges with no way back, and the board's clock is now a written-out PWL
       source. Near ground the truncation test read Newton's scatter, cured with ``vntol`` at 1e-9 V, and the
       board supply's current could not settle to 1.3 fA, cured with ``abstol`` at 1e-14 A. ``rail_dip`` takes the
       board's clock again, and the datasheet gives the options.
     - ``make phases`` (``doc/runs/phases.txt``): ``wake`` with ``pd`` released at eight phases and a runt point,
       0 and 100 pA through power-down, three corners; the stops rerun on the fixed macro and at ngspice's
       defaults (``doc/runs/stops.txt``).
   * - 26
     - ``vdd_seq`` dipped by 241, 207 and 295 mV at the clock edges behind the 1.4 kOhm header, with only 200 fF
       of wiring.
     - high
     - 14 pF of ``cap_cmim`` on ``vdd_seq`` over the sequencer's rows, with the header kept at 20 um. Three times
       the header's width with 7 pF gave 110 mV at fast and 10 pF 85 mV, so the capacitor sets the dip.
     - Row ``rail_dip`` at three corners on the board's clock, past the window's start: 54, 43 and 73 mV.
   * - 28
     - A reservoir on the rail had stopped ``supply`` at 62 us even with the tie.
     - medium
     - The 62 us cause was found first (row 25). The capacitor went in with a ``supply`` run that completes with no
       tie.
     - ``supply`` bench at typical without the tie.
   * - 29
     - ``rail_dip`` read only the wake edges, where at most four flops toggle, and the count's load at the window's
       start and the 256 to 255 step draw more.
     - high
     - ``rail_dip`` runs to 166 us after ``pd`` falls and takes in the window's start, whose edge sets the lowest
       rail at all three corners (162.004 us). The 256 to 255 step toggles nine count bits against seven at the
       load, and the margin to 120 mV covers it as given in the README.
     - Row ``rail_dip``, whose bench also prints the largest wake edge's dip.
   * - 30
     - The first sweep plan had six points, missed the near side of each edge and the runt of the synchroniser's
       clock gate, and repeated the run up to the release.
     - medium
     - Eight points, 10 ns before and after each edge, spread over six periods, the runt placed 3 ns before a
       falling edge from the measured delay of ``pd`` to the clock gate's enable, and a different stop time for
       every run.
     - ``make phases``.
   * - 31
     - No whole-macro run charged or discharged the rail's decoupling, since the ``wake`` deck co-simulates the
       sequencer.
     - medium
     - The routed sequencer behind the header from the release to the first window's start at the eight phases,
       and with ``pd`` pulses of 20 and 100 us, each run giving the rail's lowest level, its level at
       ``rstn_seq``'s rise and the isolated outputs.
     - ``make phases`` (``rail_dip`` runs).
   * - 32
     - The ideal sense source keeps its 100 pA through power-down and holds ``vout``, ``iin`` and the sense node
       microvolts under ground, where a real sense device carries almost nothing.
     - medium
     - The kit's NMOS as the sense device through power-down and wake. The CI ``wake`` bench keeps the current
       starting at the release until the sweep's 100 pA runs pass at slow.
     - ``make sense`` (``doc/runs/sense.txt``).

Clock rate
~~~~~~~~~~

The sequencer clock is 50 kHz. A window is 500 cycles (10.000 ms), and a frame is acquire 2, integrate 500,
sample 1 and reset 2 cycles, 505 cycles or 10.10 ms. Wake takes 5 cycles after the two synchroniser edges.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - 100 kHz
     - 50 kHz
   * - cycles a window, a frame
     - 1000, 1007
     - 500, 505
   * - wake, acquire, reset
     - 130 us, 20 us, 40 us
     - 100 us, 40 us, 40 us
   * - ``pd`` release to window start (two synchroniser edges, wake, acquire)
     - 155 to 165 us
     - 150 to 170 us
   * - sequencer flops
     - 16 (10-bit count)
     - 15 (9-bit count)
   * - clock power of the sequencer and its pin
     - C V\ :sup:`2` f
     - half

The gains are half the clock's dynamic current and half the simulated cycles of every bench that runs the
sequencer. The cost is wake margin. The first synchroniser edge comes at the release of ``pd`` if ``clk`` is high
and at its next rising edge if not, so the window start lies 150 to 170 us after ``pd`` falls. That leaves 30 us
against the 200 us limit, and the analog blocks get at least 110 us from ``pd`` release to acquire, against 5 us
for the bias and 20 us for the OTA. Acquire doubles to 40 us, so the cancellation loop has more time to return to
its linear range before the window. The window is a count of clock periods, so a frequency error of the clock is
a gain error of the same size at either rate. Random period jitter adds over the window as the square root of the
count, and at 1 ns rms a period it is 22 ns rms over 500 periods, 2 ppm of the window.

The residual's spread and the sense device
------------------------------------------

A fifth reading, of the landed design at a5d1c7c, found the 1 pA stretch met on the configured mismatch set alone
and the sense device's bench dead at slow. The plan that followed was read again before the work. The table keeps
the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - ``wake_sense`` at slow fails its operating point, its servo leaves the sense device's gate at -0.5 V, and
       the deck prints a dead device as a first-window figure with exit status 0.
     - high
     - The gate level comes from a copy of the device whose drain is held at 0.3 V and whose drain current is
       fed back to its gate node, with its gate current returned, so no saturating stage hangs the operating
       point. The post fails on the transient operating-point fallback and on a window current more than 1 %
       off 100 pA.
     - ``make sense`` at three corners and two more release phases (``doc/runs/sense.txt``).
   * - 34
     - Three further mismatch sets of 30 at fast on the extracted core read -1.22, -1.15 and -1.11 pA, so the
       stretch held on the configured set alone.
     - medium
     - The sink halves, which carry 90 % of the spread's variance (``make sigma``), are 1 by 40 um, and the
       error amplifier's loads 1 by 24 um.
     - ``make sigma-proof``: eight sets of 30 at fast on the extracted core, seeds 1001 to 1008, pooled
       (``doc/runs/sigma.txt``).
   * - 35
     - The 1 V lv overlaps of the main gate's PMOS and the parked source half carry most of the cancelled leakage
       at fast, and the sink halves' 3.9 mV pair sigma on about 3 pA makes most of the spread.
     - high
     - The sink halves got 20 times their area. Thick-oxide gates and source halves were drawn and run, and were
       left out because they took the cancellation ratio under 10 (row 37).
     - ``make sigma`` (budget by group) and ``doc/runs/thick_oxide.txt``.
   * - 36
     - Four sets of 30 chosen by the designer are a weak proof, and every resized device re-draws the sets.
     - high
     - Seeds 1001 to 1008 were fixed before the design work. The design was frozen, then the eight sets were
       pooled, and every attempt is kept.
     - ``make sigma-proof`` (``doc/runs/sigma.txt``).
   * - 37
     - Less leakage lowers the open loop too, and the ratio row can fail on the extracted core.
     - high
     - The extracted core's closed-loop excess was traced first (the OTA input, then a schematic, against its
       extracted dummy). With the thick gates the extracted open loop was 0.30 pA, under the 0.5 pA that a ratio
       of 10 needs at the bench's 0.05 pA resolution, in three attempts, so they did not land.
     - ``make inventory-extracted`` (``doc/runs/inventory.txt``), ``doc/runs/thick_oxide.txt`` and row
       ``cancel_ratio``.
   * - 38
     - ``tb/ctrl.sp`` holds ``vdd_seq`` at ``vdd`` in power-down, so the header's current never shows, and the
       deck runs only with another configuration's cell list.
     - medium
     - Belongs to the drawn control block, with the routed sequencer on the rail. Not done yet.
     - Row ``ipd_ctrl`` stays open in ``signoff/pending``.
   * - 39
     - The kit's mismatch cards vary no oxide thickness or overlap length, so the simulated spread understates the
       tunnelling pairs on ``iin`` and ``vrep``.
     - medium
     - Stated in the datasheet as a limit of the model, with the pairs named. The error amplifier's drains sit
       level, so its pair's tunnelling no longer depends on the loop's state.
     - Datasheet, Residual leakage.

The drawn OTA and bias block
----------------------------

The plan to draw ``fesca_ota`` and ``fesca_bias`` and to simulate their extracted netlists in every bench was
read against the landed core and the benches. The table keeps the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The OTA's input device on ``iin`` and the core's OTA-input dummy on ``vrep`` are meant to match, but they
       sit in two cells, so their gate-current match rests on two unrelated placements and, with the input pair
       split for its common centroid, on two finger shapes.
     - medium
     - Both are drawn as two 0.5 by 1 um fingers, each on its own diffusion, drain left and gate contact below.
       The macro's floor plan places the OTA's input island beside the core's dummy island in the same
       orientation (datasheet, Layout).
     - ``make inventory`` prints the input device's and the dummy's gate current at the three corners
       (``doc/runs/inventory.txt``).
   * - 41
     - A planted fault typed into ``ip/fesca_ota.sp`` does not reach the extracted OTA, which every bench of
       ``signoff/fesca.toml`` simulates once the OTA has its layout, so the fault would move no figure.
     - high
     - The five OTA slips are patches of ``layout/fesca_ota.py`` built with ``make layout``.
     - Faults ``ota_miller_cap`` (row ``ota_stability``) and ``ota_input_length`` (row ``noise``), and the three
       listed misses in ``signoff/pending``.
   * - 42
     - Each extracted finger is one transistor in every whole-macro run and costs about the same per Newton
       iteration whatever its width, so drawn blocks lengthen CI on two cores.
     - medium
     - Fingers only where a common centroid needs them (OTA 28 transistors, 4 of them dummies, bias block 24, 4 of
       them dummies), the rest as the kit's multi-finger devices.
     - The two-core time of ``.ci/run`` and each bench's time in the README.
   * - 43
     - The bias block's 2 to 1 ratio between the OTA's and the core's currents rests on the placement of seven
       unit fingers.
     - medium
     - Diode, OTA and core units in one row as O D D C D D O between dummies, and their cascodes in the same order
       above them, about one centre line.
     - ``tb/bias.sp`` on the extracted block at three corners (row ``ipd_bias`` at typical, the output currents
       in the README).
   * - 44
     - A slip in a new layout script (a finger at another length, a gate on the wrong net) would pass unseen if
       only the schematic were simulated.
     - medium
     - LVS on each drawn block, and one planted layout fault in each script.
     - ``layout_ota_input_finger`` and ``layout_bias_core_gate`` in ``signoff/fesca_ota.toml`` and
       ``signoff/fesca_bias.toml``, both caught by LVS.

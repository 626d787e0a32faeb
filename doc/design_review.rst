Design review table
===================

This table answers the design review of the plan and the second review's
cases. Each row names the failing case, its severity (B for a binding row
blocked, F for a broken flow), the fix, and the test or run that covers it.
A finding whose part is not built yet says so and has a row in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - #
     - finding and failing case
     - sev
     - fix
     - test or run, and state
   * - 1
     - Headroom at ss, -40 C, 1.14 V. Four devices in the stack leave the DAC
       almost nothing there.
     - B
     - The sizing splits the supply at ss, -40 C, 1.14 V less the DAC's
       triode floor of 0.05 V and 0.01 V of margin, and picks the pair
       lengths there. The DAC keeps its 0.15 V allowance at every other
       corner. The op bench prints the tail voltage, the DAC headroom and the
       margin to the allowance at every corner of the list.
     - ``margintune check`` (tb_core_op at all nine corners, report section
       Operating point at every corner); ``tests/core.test`` core-budgets-7
       and core-budgets-8. The current at every DAC code waits for the DAC
       cell (pending).
   * - 2
     - Loop gain is bounded by the devices' G/C. Minimum-length devices at
       the headroom-limited bias were estimated near 6.5 mS/pF.
     - B
     - ``size`` fails when G/C is under 10 mS/pF at ss_hot or ss_cold, or
       when the pairs take more than half of the top-code capacitance. The
       spiral Q used for sizing is capped at the plan's 10.
     - ``tests/core.test`` core-budgets-2 to core-budgets-5; the core AC
       bench prints G/C at every corner (report, nMOS gate bias).
   * - 3
     - The coupling device degenerates the nMOS switch, so a sizing that
       ignores it overstates the loop gain.
     - B
     - gm_eff = gm_n / (1 + (gm_n + gmb_n) / gds_c) in the tank equation,
       the coupling device sized for gm_n / gds_c of 0.3 at both slow points,
       tables swept down to VDS of 10 mV and up to VSB of 0.2 V.
     - ``tests/invariants.test`` invariant-loop-gain at every corner (AC
       loop gain within 15 % of the table prediction); ``tests/tank.test``
       tank-degenerated-1 to 3.
   * - 4
     - A test current into one core reads the other core's coupling as
       negative conductance.
     - B
     - The core bench holds the coupling gates at the outputs' DC common mode
       with no AC drive, so no coupling term enters its reading. The
       two-core bench driven 90 degrees apart comes with the qvco cell.
     - Core: ``tests/invariants.test``. Two-core bench and the narrowed-pair
       fault: not built yet (pending).
   * - 5
     - The DAC search minimises current for a swing that is reached below
       the loop-gain floor.
     - B
     - Not built yet. The search keeps the lowest code that meets the swing
       and a loop gain of 2.5 at codes 0 and 31.
     - Pending: calibration.
   * - 6
     - The plain pMOS varactor folds back near VDD/2.
     - B
     - The varactor step sweeps three forms at every corner and takes the
       first in the plan's order with no rising sample. The inversion-mode
       nMOS is chosen (Decisions).
     - ``margintune varactor`` (``varactor/sweeps.md``); the cell's bench in
       ``margintune check``; ``tests/varactor.test`` varactor-rise-1 to
       varactor-choose-2.
   * - 7
     - A varactor range of 1.2 steps gives no overlap at ss_hot.
     - B
     - The varactor is sized for a large-signal range of 1.35 times the
       largest step between neighbouring codes at ss_hot with MIM wcs. The
       overlap itself waits for the tune bench.
     - ``tests/varactor.test`` varactor-range-1 and varactor-build-1; the
       overlap is pending (tune bench).
   * - 8
     - The ISF linearity tolerance fails near the ISF's zeros.
     - F
     - Not built yet. Tolerance of 5 % of the largest ISF value, reference
       run with the same source at zero charge.
     - Pending: phase noise.
   * - 9
     - CI time of the benches as first planned.
     - F
     - ``.ci/run`` prints each stage's time. The core bench's cost is
       measured below.
     - Measurements below; the QVCO benches are not built yet.
   * - 10
     - Swapping one coupling pair's gates locks the cores at 0 or 180
       degrees.
     - F
     - Not built yet. The fault swaps both cores' gates, and the sense
       figure reads 0 outside 90 plus or minus 45 degrees.
     - Pending: quad bench and the coupling_swapped fault.

Second review
-------------

Each case was checked by the shortest run that shows it where a built part
allows one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 56

   * - #
     - case
     - state
     - run and where
   * - 1
     - The DAC search runs after the bank search and its range check, so the
       calibrated pair can miss 2.45 GHz.
     - not built yet
     - The case holds. Three 40 ns transients of the core bench at tt, code
       15, with 0.87, 0.918 and 0.97 mA of tail current gave 2.3475, 2.3406
       and 2.3333 GHz, a pushing of about -142 MHz/mA, far above the case's
       30 MHz/mA. The rule stands in ``doc/methods.rst`` (Calibration) and
       in a pending row.
   * - 2
     - Phase noise takes the ISF only at an output and misses bias noise at
       the tails.
     - not built yet
     - The case holds with more weight. At the pushing above, 5 pA/rtHz of
       reference noise with the core's gain of about 18 gives about
       13 Hz/rtHz of frequency noise, near -101 dBc/Hz at 1 MHz, before
       flicker noise (hand, from the run's pushing). The rule stands in
       ``doc/methods.rst`` (Phase noise) and in a pending row.
   * - 3
     - Spiral resistance ignored temperature and the res corner, so the loop
       gain at ss_hot was overstated.
     - fixed
     - The spiral model's Tcl and SPICE forms take both metals' temperature
       coefficients and the res corner's sheet resistance
       (``doc/spiral.rst``). The spiral step's run gives a series resistance
       of 1.76 ohm at tt and 2.40 ohm at ss_hot, and ``tests/spiral.test``
       holds both forms to each other there. The sizing also caps the
       spiral's Q at the plan's 10.
   * - 4
     - Quadrature samples of fixed length can end before the phase error has
       developed.
     - not built yet
     - The case holds. The first review of the changes measured phase time
       constants of about 12 ns at tt and 40 ns at ff_cold in a two-core run.
       The core's two-core bench reads the phase in two successive 20 ns
       windows. The rule for the quad bench stands in ``doc/methods.rst``
       (Quadrature) and in a pending row.

Decisions
---------

The nMOS gate bias stays DC cross-coupled. The plan's rule level-shifts the
nMOS gates only if G/C at ss, -40 C stays under 10 mS/pF. The run of ``make``
on the default specification gives 18.8 mS/pF there from the tables and
19.6 mS/pF in the core AC bench at code 15. The DAC keeps 0.076 V at ss,
-40 C, inside the triode region the plan allows there, and 0.214 V at ss_hot
against its 0.15 V allowance. The sizing report states these figures in its
section on the nMOS gate bias.

The coupling gates are AC-coupled to the other core through MIM capacitors of
five times their gate capacitance and biased at 0.58 times the supply through
20 kohm resistors. With the gates DC-connected to the other core's outputs
they sit at the outputs' common mode near 0.5 V, and the two-core bench
locked between 4 and 33 degrees or between 147 and 176 degrees at tt,
ss_hot and ff_cold and codes 0, 15 and 31, from both starts. The coupling
width is at least 2.5 times the nMOS switch's. At the ratio rule's least
width (72 um) two cores at tt settled near 31 degrees at code 0 and 58
degrees at code 15, and at 1.5 times the switch's width ss_hot code 0
wandered between 53 and 65 degrees over 200 ns. At 2.5 times every stated
start settles within 0.5 degrees of 90 in the run of ``make`` on the default
specification. The bias divider, the MIM capacitors and the resistors belong
to the qvco cell and are not built yet.

The sizing counts the pairs' output conductance into Rp, as the plan's tank
equation does, while the benches read the loop gain as the plan's loop-gain
measurement defines it, with that conductance taken off the negative
conductance. The sizing form reads about a tenth lower for the same devices,
so the 2.5 target holds on the stricter of the two.

The spiral model reads a Q of 17 to 30 over the corners. It omits current
crowding between turns and eddy loss in the substrate, so the sizing takes
the lower of the model's Rp and that of the plan's Q of 10. The benches use
the model unchanged, so the loop gains they read are above the sized 2.5.

The pMOS pair's n-well is tied to TAIL, its source, which keeps the body effect
out of the stack at ss, -40 C. The core cell therefore has no VDD port.

The plan step checks the band, the coarse span and the current budget at
every corner of the list, with the bank, fill and varactor at the plan's
budget and the bank and fill scaled by the kit's MIM factor of the corner
(0.9 at bcs, 1.1 at wcs, read from its corner library). With the plan's bank
sized for the span at its own capacitance, codes 0 and 31 lay 17.82 % of the
centre apart at ff_cold, where the devices put 36 fF more on each output than
at tt and the MIM reads 10 % low. The sizing now widens the plan's span until
the least span over the corners meets the specification's. On the default
specification, closed on the devices' capacitance over the swing (Tank bench
and the span, below), a widening by 10.3 % gave 18.04 % (``make``, the plan
step's ``widen`` record in ``design.tcl``). ``tests/core.test``
core-targets-1 to 4, core-least-span, core-size-current and core-size-band
cover the checks.

The varactor is an inversion-mode nMOS on each output, gate on the tank,
source and drain on VTUNE and body on VSS, 33 fingers of 2 um by 0.3 um. The
varactor step chose it from C-V sweeps of a five-finger unit per output at
all nine corners, in AC and in a 2.45 GHz transient at 0.6 V and 1.0 V
differential peak about the core's predicted common mode (``make``,
``build/qvco/varactor/sweeps.md``). The MIM-coupled pMOS (0.3 um gate, a
10 um cap_cmim, a bias pair of 0.15 um by 20 um devices) rises at every
corner. At tt in AC it reads 38.4 fF at 0.3 V and 42.4 fF at VDD/2, where
both bias devices conduct and their channels load the gate, and 22.2 fF at
1.1 V and 22.3 fF at VDD, where the pMOS leaves depletion. Its steep part lies
between 0.7 V and 1.0 V, not at VDD/2. The plain pMOS folds as the plan says,
14.7 fF at 0 V, 13.6 fF at VDD/2 and 36.5 fF at VDD at tt.

The nMOS falls at every corner and swing, below about 0.4 V in AC and below
about 0.6 V with the full swing. The varactor step sizes it after the bank,
for 1.35 times the bank's largest step between neighbouring codes at every
corner, swept about the oscillation's common mode that the plan measures. On
the default specification ss_cold governs: the least range over both swings
there is 67.8 fF in the cell's bench against 66.1 fF needed, and at ss_hot
with MIM wcs 84.5 fF against 66.1 fF (``make``, ``check/varactor.md``). The
largest step between neighbouring codes is about one LSB, since the MSB
replaces fifteen LSBs at the step from code 15 to 16. The size step closes
the core on the varactor's capacitance at VDD/2, in place of the plan's
100 fF budget. The kit's default MOS model reads Q above 500, having a quasi-static
channel and no gate resistance, so Q is read from the same unit in the kit's
RF mode, 21 at VTUNE 0 and 22 to 28 above it, at or above the budget's 20. The
cell's netlist keeps the default model, since the kit's symbol passes no RF
mode. The cell's transient at 0.02 V swing reads about 5 % under the scaled
unit's AC figure at every corner, inside the check's 10 %. The cell passes
DRC and LVS in ``signoff run signoff/qvco.toml``.

Review of the changes
---------------------

One reviewer, given the specification, the plan and a list of the changes
made while the core was built, reported seven findings. The state of each:

.. list-table::
   :header-rows: 1
   :widths: 4 36 4 56

   * - #
     - finding
     - sev
     - state
   * - 1
     - Two cores with DC-coupled coupling gates lock near 35 or 145 degrees
       at the top code, and at 0.8 mA per core mid band is bistable.
     - B
     - Fixed for the stated start by the AC-coupled, biased coupling gates
       and the coupling width above. Reverse starts still hold the opposite
       sequence at seven of nine points: listed misses
       ``quadrature-*-reverse`` in ``tests/misses`` and a pending row.
   * - 2
     - Benches use the spiral model's Q of 17 to 30 while sizing assumes 10,
       so a calibration on the benches would pick too little current.
     - F
     - Open. Calibration is not built. Its pending row says it runs on the
       spiral with the budget loss.
   * - 3
     - Quadrature samples shorter than the phase settling time, 12 ns to
       40 ns at the corners.
     - F
     - Not built yet. The settling rule stands in ``doc/methods.rst``.
   * - 4
     - The passive reference at zero tail current is read at another
       frequency, and the coupling gates float at AC.
     - F
     - Already handled. The benches read G_passive at the biased bench's
       zero-phase frequency, and the coupling gates are now held by the
       coupling bias source.
   * - 5
     - G/C leaves out the coupling gates' load, which was about 0.9 pF per
       output with DC coupling.
     - F
     - The load through the MIM is now 0.43 pF at tt and is counted in the
       fixed capacitance and the bench load. G/C stays a figure of the pairs,
       as the plan's rule is written.
   * - 6
     - The DAC runs in triode at ss, -40 C, so its code 31 current there
       bounds the reachable loop gain.
     - B
     - Not built yet. A pending row carries it as a DAC sizing constraint.
   * - 7
     - gm_n/gds_c read 0.37 to 0.41 on an operating point, not 0.3.
     - F
     - The coupling is now 2.5 times the switch's width and the tables give
       0.07 to 0.10 at the slow points.

A second reviewer, given the same documents after the coupling change,
reported five findings from a two-core bench of its own (ideal coil of Q 10).

.. list-table::
   :header-rows: 1
   :widths: 4 36 4 56

   * - #
     - finding
     - sev
     - state
   * - 1
     - Quadrature error under transistor mismatch: 12 samples at tt read
       0.6 to 12.1 degrees, 9 of them over 2.5 degrees, mostly from the
       coupling devices. The coupling ratio is near 0.03.
     - B
     - Open. The quad_phase row belongs to the qvco cell, which is not
       built. The coupling width must come from a 30-sample quadrature
       Monte Carlo at tt and ss_hot, and the coupling made stronger until
       the worst sample stays under 2.5 degrees (pending row).
   * - 2
     - Either sequence is stable from a start in it. Neutral starts settle
       in the stated sequence, and the swapped-coupling fault passes from a
       stated start.
     - F
     - Open. The core's two-core bench shows the same (listed misses). The
       quad bench must read the sense from a neutral start and the fault
       must flip it (pending row).
   * - 3
     - The coupling-gate bias node settles with about 56 ns, so the
       frequency drifts by about a quarter of a coarse step during a bench.
     - F
     - Open with the coupling bias parts of the qvco cell. Benches must preset
       the node or check their drift before they read (pending row).
   * - 4
     - The bias resistors and the divider add low-frequency noise that moves
       the frequency at about 100 MHz/V of gate bias, near -124 dBc/Hz
       (resistors) and -114 dBc/Hz (an unbypassed divider) at 1 MHz.
     - F
     - Open with phase noise (pending row).
   * - 5
     - The loop gain the benches read leaves the pairs' output conductance
       out of Rp, which reads about a tenth high against the tank equation.
     - F
     - Fixed. The sizing now holds 2.5 on the tank equation's form.

Review of the amendments
------------------------

The plan's review of its amendments after the core cell found five cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - #
     - finding and failing case
     - sev
     - fix
     - test or run, and state
   * - 11
     - The I and Q tails come from two DAC branches. At the DNL rule's unit
       sigma the branches differ by about 9.7 uA rms, which the pushing turns
       into about 0.9 degrees rms of phase error. A coupling closed on ideal
       tails would not see it.
     - B
     - Not built yet. The DAC's branch matching is sized from a stated share
       of the 2.5 degree row, and the quadrature Monte Carlo is repeated with
       the DAC cell and its mismatch.
     - Pending: ``margintune:step:dac_sizing``, ``margintune:cell:tail_dac``
       and ``margintune:quadrature:mismatch``.
   * - 12
     - Tail noise alone may take the whole -105 dBc/Hz, and an ISF taken at
       an output carries no tail noise at 1 MHz.
     - B
     - Not built yet. The tail term is held at -108 dBc/Hz and added to the
       ISF result from the bench's pushing and ``.noise`` of the DAC branch,
       with a second ISF at TAIL and a long run outside CI.
     - Pending: ``margintune:bench:pnoise`` and ``margintune:step:pnoise``.
   * - 13
     - Wider coupling devices load the tank. From 2.5 to 4 times the switch's
       width at least 0.2 pF per output went into the tank, which takes the
       span to about 16.8 %.
     - B
     - Every coupling lever states its added fixed capacitance and is
       accepted only with the span and the slow-corner loop gain measured on
       the two-core bench.
     - The quadrature study table below.
   * - 14
     - A reverse start at ss_hot needed 180 ns to settle, and starts of that
       length at every corner and code do not fit the CI budget.
     - F
     - The quad step bounds every start by a cycle count and prints the
       settling time and cycles of each start; the selector's acceptance
       includes its settling.
     - ``margintune quad`` (``quad/starts.tcl``, report section Coupling and
       quadrature); ``tests/quadrature.test``; CI stage times.
   * - 15
     - The kit's LVS compares only the spiral's width, spacing and diameter,
       and metal under the inductor marker belongs to no net, so a spiral
       without its shunts or with a short under the marker can pass.
     - B
     - The spiral generator reads its GDS back and checks turns, width,
       spacing, shunt coverage, TopVia2 count, lead and underpass lengths and
       the area under the marker, and the values read back feed the extracted
       netlist.
     - Not built yet: ``margintune:cell:spiral``.

Review of the amendments after the tank and the coupling
--------------------------------------------------------

The plan's review of its amendments after the tank and the coupling found six
cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - #
     - finding and failing case
     - sev
     - fix
     - test or run, and state
   * - 16
     - A DAC share of 0.7 degree rms beside the cores' 0.86 gives 1.11
       degrees rms, and 30 samples then all pass 2.5 degrees with a
       probability of 0.48.
     - B
     - The montecarlo step prints the probability that 30 samples pass from
       each corner's rms. The DAC's share of at most 0.5 degree rms waits for
       the DAC.
     - ``tests/quadrature.test`` quadrature-pass-1 and 2; the montecarlo
       step's table (Coupling bias study). DAC share: pending,
       ``margintune:step:dac_sizing``.
   * - 17
     - A start accepted at 400 cycles runs 200 cycles in the sign-off, so one
       that settles in 300 cycles passes the tool and fails quad_sense.
     - B
     - The quad step runs each start for 200 cycles and one window, and a
       start that settles after 200 cycles is a miss unless listed. The
       coupling bias settles with a time constant under 11 ns at tt, ss_hot
       and ff_cold at their calibrated currents. 21 starts still take more
       than 200 cycles, most of them the reversal that the delayed share
       sets (coupling bias study, Starts and time constants).
     - ``tests/quadrature.test`` quadrature-misses-2 (199 and 201 cycles),
       quadrature-misses-3 and 4 and the per-start cases; ``margintune
       quad``. The 21 starts are listed misses, pending
       ``margintune:quadrature:settling``.
   * - 18
     - The bench table needed 0.83 CPU s per ns against a measured 2.1 and
       left out signoff's own runs.
     - F
     - Not built yet. The cost is to be measured on a stand-in deck.
     - Pending: ``margintune:bench:quad`` and the CI budget.
   * - 19
     - The nine-corner test stage takes 2,058 to 2,875 s, and the Monte Carlo
       in ``make`` about 94 minutes of two cores.
     - F
     - Not built yet. A CI build at the three locked corners and ``make``
       without the Monte Carlo.
     - CI stage times; pending with the CI budget.
   * - 20
     - The least span is 18.51 % at ff_cold, and about 72 fF more on each
       output takes it to 18 %, while the bank alone has 1,547 fF of
       extracted wiring.
     - B
     - Not met. Magic's extraction of the cells puts 205 fF (core), 135 fF
       (bank), 12 fF (varactor) and 6 fF (spiral leads) on each output,
       358 fF against the 170 fF budget. Counted, with the plan aiming 0.5 %
       above the span row, the plan stops on the devices' share at ss_cold
       (1132 against 1118 fF). The tank bench with the extracted core, bank
       and varactor cells, on the sizes of the build of 27e4de8 at codes 0
       and 31, reads a span of 8.0 % to 10.4 % at the nine corners, because
       the bank's bottom plates and switch fingers couple (273 fF between the
       MSB's two bottom plates) and raise its code 0 capacitance at tt from
       215 fF to 922 fF on each output.
     - Pending: ``margintune:cell:bank``. The bank's layout, or a bank sized
       on its extraction, comes first.
   * - 21
     - The core's own -108 dBc/Hz and a tail term of -108 add to -104.99
       dBc/Hz, and the bias and delay resistors were not counted.
     - B
     - The tail term is held at -112 dBc/Hz. The bias and delay resistors'
       noise is the noise of the loss they add, about 0.5 dB by hand.
     - Coupling bias study, Cost. The phase-noise bench is pending,
       ``margintune:bench:pnoise``.
   * - 22
     - The Monte Carlo ran at 1.23 mA, and at ff_cold's calibrated 0.774 mA
       the phase error reached 3.82 degrees.
     - B
     - Calibration floor of 0.9 mA and coupling gates at 0.52 of the supply.
       Worst of 30 samples 1.65 to 1.79 degrees.
     - ``margintune montecarlo``; DAC share pending,
       ``margintune:quadrature:mismatch``.

Quadrature sequence study
-------------------------

Two cores held either sequence depending on how they started. The levers
below were tried on the two-core schematic (one instance per device, ideal
coupling capacitors and bias, 5 ps steps, reverse start at code 15 unless
stated). The sensitivity column is the move of the I-to-Q phase for 1 fF
added to each I output at tt, which tracked the Monte Carlo spread (the 16 of
52 variant raised it 2.24 times and the Monte Carlo rms 2.31 times on the
same seeds). "52 + 12" keeps the 52 coupling fingers and adds 12 delayed
ones, "16 of 52" moves 16 of them behind the resistor.

The rows from 52 + 12 on the tool's bench down are a second round on the
tool's own two-core bench (the coupling network of kit parts, 8 ps steps,
400 cycles), each after the size step had sized the cores with the change.
"6 on 530 ohm" names the delayed fingers and their resistor, and the counts
in brackets are the size step's coupling and delayed fingers. "All five" are
the reverse starts at codes 15 and 31 at tt and ff_cold and at code 15 at
ss_hot. Frequency and swing are those of the stated start at tt, code 15,
against 52 + 12 on 2 kohm on the same bench, or their range over the 27
stated starts against the quad step's run of 52 + 12 on 2 kohm where all 81
starts ran. The size step closes its loop gain at ss_hot at 2.54 on every
row, so the current per core carries the cost. The phase error is the worst
and rms of 30 samples. The run column names the study's run folder.

.. list-table::
   :header-rows: 1
   :widths: 17 27 9 9 7 15 8 8

   * - change
     - sense of the reverse start
     - frequency
     - swing
     - deg/fF
     - phase error, degree
     - current per core
     - run
   * - present coupling
     - -1 at tt and ff_cold, +1 at ss_hot without settling in 100 ns
     - 0
     - 0
     - -0.392
     -
     -
     -
   * - 16 of 52 on 300 ohm
     - -1 at tt
     -
     -
     -
     -
     -
     -
   * - 16 of 52 on 500 ohm
     - +1 at tt, ss_hot and ff_cold
     - +2.2 to +2.6 %
     - -1.68 to -1.35 dB
     - -0.877
     -
     -
     -
   * - 26 of 52 on 300 to 1000 ohm
     - +1, settled in 68 to 94 ns
     - +3.6 to +5.5 %
     - -2.44 to -1.18 dB
     -
     -
     -
     -
   * - 8 of 52 on 2000 ohm
     - +1 at code 15
     - +1.1 to +1.3 %
     - -0.90 to -0.58 dB
     - -0.679
     -
     -
     -
   * - 52 + 8 on 2000 ohm
     - -1 at code 31 at tt and ff_cold
     - -0.3 to +0.1 %
     - -0.93 to -0.64 dB
     - -0.615
     -
     -
     -
   * - 52 + 12 on 2000 ohm, ideal resistor
     - +1 at code 31 at tt and ff_cold
     -
     -
     - -0.791
     -
     -
     -
   * - coupling length 0.35 um
     - +1 at tt and ff_cold
     - -7.3 to -6.7 %
     - -0.69 dB
     - -0.468
     -
     -
     -
   * - 52 + 8 long-channel fingers, no resistor
     - -1 at ff_cold
     -
     -
     - -0.349 to -0.378
     -
     -
     -
   * - 16 of 52 on 300 ohm behind an ideal unity buffer
     - +1 at codes 15 and 31, tt and ff_cold
     - +1.6 to +2.2 %
     - -0.43 to -0.17 dB
     - -0.379
     -
     -
     -
   * - 52 + 12 on a 2 kohm rppd (first choice)
     - +1 from stated, reverse and neutral starts at tt, ss_hot and ff_cold,
       codes 0, 15 and 31, and from reverse starts at code 15 at the other
       six corners
     - -0.4 to +0.3 %
     - -1.12 to -0.69 dB
     - -0.791
     -
     -
     -
   * - 52 + 12 on a 2 kohm rppd on the tool's bench
     - +1 at all five
     - 0
     - 0
     - -0.810
     - 2.11 / 0.91 at tt, 2.98 / 1.28 at ss_hot, 1.41 / 0.60 at ff_cold, the
       montecarlo step's table below
     - 915 uA
     - a00, the montecarlo step
   * - 6 on 530 ohm (58 + 6)
     - the bank step misses its varactor rule, 52.1 fF against the 50 fF
       range, and with that rule set aside -1 at all five
     - +0.09 %
     - +0.55 dB
     - -0.297
     -
     - 1045 uA
     - b01, b01w
   * - 4 on 530 ohm (56 + 4)
     - the bank step misses its varactor rule, 50.4 fF
     -
     -
     -
     -
     - 1012 uA
     - b02
   * - 6 on 1000 ohm (54 + 6)
     - -1 at all five
     - +0.15 %
     - +0.24 dB
     - -0.385
     -
     - 978 uA
     - b03
   * - 4 on 1500 ohm (52 + 4)
     - -1 at all five, at ss_hot without settling
     - +0.03 %
     - +0.39 dB
     - -0.377
     -
     - 943 uA
     - b04
   * - 6 of the coupling fingers on 1000 ohm (44 + 6)
     - +1 at ss_hot code 15 only
     - +0.07 %
     - +0.24 dB
     - -0.437
     -
     - 910 uA
     - b05
   * - 8 on 790 ohm (54 + 8)
     - -1 at all five
     - +0.31 %
     - +0.05 dB
     - -0.429
     -
     - 983 uA
     - b06
   * - 12 on 1000 ohm (52 + 12)
     - +1 at code 15, tt code 31 ends at 139 degrees
     - +0.37 %
     - -0.25 dB
     - -0.756
     -
     - 924 uA
     - c03
   * - 10 on 2000 ohm (50 + 10)
     - +1 at all five, settled in 80 to 140 ns
     - -0.03 %
     - +0.04 dB
     - -0.737
     -
     - 904 uA
     - c04
   * - 10 on 2500 ohm (52 + 10, best of the second round)
     - +1 at all 81 starts of the quad step, the latest settled at 170 ns
     - -0.14 to -0.05 %
     - +0.09 to +0.12 dB
     - -0.727
     - 2.47 / 1.26 at ss_hot, 1.57 / 0.81 at tt, 0.95 / 0.50 at ff_cold
     - 917 uA
     - c07, final c07
   * - 14 on 3000 ohm (50 + 14)
     - +1 at all five
     - -0.23 %
     - +0.10 dB
     - -0.898
     -
     - 907 uA
     - c08
   * - coupling MIM 7 times the gate (52 + 12)
     - +1 at all five
     - +0.22 %
     - -0.07 dB
     - -0.788
     -
     - 940 uA
     - c06
   * - coupling MIM 10 times the gate (56 + 12)
     - the bank step misses its varactor rule, 50.8 fF
     -
     -
     -
     -
     - 1013 uA
     - c02
   * - 10 on 2500 ohm, MIM 7 times the gate (52 + 10)
     - +1 at all five
     - +0.12 %
     - +0.06 dB
     - -0.707
     -
     - 944 uA
     - c09
   * - coupling width 3 times the switch's (72 + 16)
     - the bank step misses its varactor rule, 54.8 fF at 3.30 nH with 3.8 fF
       of fill left, and with that rule set aside +1 at all five
     - -0.06 %
     - +0.12 dB
     - -0.646
     -
     - 1084 uA
     - c01, c01w
   * - coupling width 3.5 times the switch's
     - the size step misses the span, 18.00 % at ff_cold
     -
     -
     -
     -
     -
     - c05
   * - coupling width 2.7 times the switch's, 10 on 2500 ohm (58 + 10)
     - +1 at all five with the count held at 10, and 77 of 81 in the tool's
       run with a share of 0.17, where tt code 31 reverse ends at -109 degrees
       and code 31 reverse at ss_hot, fs and ff_mim_wcs does not settle in 400
       cycles
     - -0.07 %
     - +0.14 dB
     - -0.633
     - ss_hot stopped after 8 samples, one at 3.58
     - 980 uA
     - c10, final c10
   * - delayed length 0.13 um (52 + 12 on 2 kohm)
     - 79 of 81, code 31 reverse at ss_hot and ff_mim_wcs does not settle in
       400 cycles
     - -0.07 to -0.01 %
     - +0.01 to +0.09 dB
     - -0.679
     -
     - 915 uA
     - d01
   * - 0.13 um, 10 on 2500 ohm (52 + 10)
     - -1 at code 31 at tt and ff_cold
     - -0.11 %
     - +0.14 dB
     - -0.620
     -
     - 918 uA
     - d02
   * - 0.13 um, 12 on 2500 ohm (50 + 12)
     - +1 at all five
     - -0.18 %
     - +0.10 dB
     - -0.712
     -
     - 910 uA
     - d03
   * - 0.13 um, 10 on 2000 ohm (50 + 10)
     - -1 at code 31 at tt and ff_cold
     - -0.10 %
     - +0.09 dB
     - -0.606
     -
     - 904 uA
     - d04
   * - 0.13 um, MIM 7 times the gate (52 + 12)
     - +1 at all five
     - +0.16 %
     - -0.03 dB
     - -0.659
     -
     - 940 uA
     - d05
   * - 0.13 um, coupling width 2.7 times the switch's (58 + 14)
     - +1 at all five
     - -0.03 %
     - +0.01 dB
     - -0.672
     -
     - 975 uA
     - d06

The first choice adds no current. A lag on part of the coupling turns a
share sin(phi) of the coupling current into phase with the tank voltage in the
stated sequence and against it in the reverse one, so the stated mode gains
negative conductance. A lead would favour the reverse sequence. Its 30-seed
Monte Carlo on one instance per finger at code 15 (ideal coupling capacitors,
10 ps steps) read rms and worst 0.807 and 1.871 degrees at tt, 1.184 and 2.535
degrees at ss_hot (the worst seed settled at 100 ns, the others read at
50 ns), 0.535 and 1.257 degrees at ff_cold. The present coupling read 0.485
and 1.086 degrees at tt on ten of the same seeds. The worst at ss_hot misses
the 2.5 degree row. Every resistor-only selector that held code 31 made the
phase 1.7 to 2.2 times more sensitive to a capacitance difference between the
cores, and the ideal-buffer rows point to a buffer-driven lag as the next
attempt, which was not built. The core cell carries the delayed devices on
its ports DP and DN and the rppd delay resistors sit in the coupling network
of the quad bench.

The tool's ``montecarlo`` step on the first choice (one instance per
finger, the kit's MOS, MIM and resistor mismatch sections on the coupling
network of kit parts, code 15, 400 cycles in 8 ps steps with KLU, seeds
20261223 to 20261252) read:

.. list-table::
   :header-rows: 1

   * - corner
     - worst phase error, degree
     - rms, degree
     - worst amplitude error, dB
     - latest settling, ns
   * - tt
     - 2.11
     - 0.91
     - 0.035
     - 50
   * - ss_hot
     - 2.98
     - 1.28
     - 0.049
     - 70
   * - ff_cold
     - 1.41
     - 0.60
     - 0.021
     - 50
   * - tt, one instance per device
     - 9.52
     - 4.75
     - 0.133
     - 60

The worst sample at ss_hot misses the 2.5 degree row, and the 1.5 degree
stretch row is missed at tt and ss_hot. The one-instance schematic carries
each device's length error in one draw and reads about five times the
per-finger spread. The first tt sample run again without KLU agreed within
the step's limits of 0.01 degree and 0.1 % (the step fails otherwise).

The same step on the sizes closed on the built tank (398bf86 on the build of
5707373, the same seeds) reads its phase where the rule fires and, since
398bf86, again over the run's last window:

.. list-table::
   :header-rows: 1

   * - corner
     - worst phase error, degree
     - rms, degree
     - worst at the end of the run, degree
     - largest move after the rule, degree
     - worst amplitude error, dB
     - latest settling, ns
   * - tt
     - 1.47
     - 0.62
     - 1.42
     - 0.09
     - 0.023
     - 50
   * - ss_hot
     - 2.33
     - 1.08
     - 2.18
     - 0.24
     - 0.039
     - 70
   * - ff_cold
     - 1.01
     - 0.39
     - 1.00
     - 0.01
     - 0.016
     - 40
   * - tt, one instance per device
     - 8.60
     - 4.26
     - 8.13
     - 0.47
     - 0.116
     - 50

Every locked corner is under the 2.5 degree row on the bench's mismatch. The
1.5 degree stretch row is met at tt and ff_cold and missed at ss_hot. The
samples carry no DAC mismatch, since the tails are ideal sources, and no bank
or varactor mismatch, since the tank capacitors are ideal bench capacitors.
The first tt sample without KLU agreed within 1e-8 degree. The step took 54
minutes of six workers on a machine whose other two cores ran a test build.

In the second round, four to eight delayed fingers near the lag's flat point,
at wRC of about 0.3 to 1 scaled from the review's figure, selected nothing,
whether added or taken from the coupling. The review's 5 fingers on 530 ohm
sit among them. Selection needed ten or more fingers at wRC of about 3 or
more, and the sensitivity followed the delayed count more than the resistor.
A stronger coupling lowers the sensitivity and loads the tank. The inductance
falls and the bank's largest step grows, so the bank step's varactor rule
holds at a coupling width of 2.7 times the switch's with 0.8 fF to spare and
fails at 3 times, and at a MIM of 10 times the gate. Delayed fingers of
0.13 um lower the sensitivity by about a sixth and leave reverse starts at
code 31 unsettled in 400 cycles. Ten delayed fingers on 2.5 kohm are the
least selector found that settles all 81 starts, as a delayed share of 0.19
on a 2500 ohm delay resistor. The tool's ``run`` of that budget (final c07)
passed every step, with a least span of 18.03 % after
one widening and a largest bank step that needs 45.9 fF of the 50 fF varactor
range.

Its Monte Carlo takes the ``montecarlo`` step's own samples (one instance per
finger, the three mismatch sections, code 15, 400 cycles in 8 ps steps with
KLU, the same seeds) one corner at a time on the design of final c07, since
the whole step did not fit the study's time. The step's per-device samples
and its solver check were not run.

.. list-table::
   :header-rows: 1

   * - corner
     - worst phase error, degree
     - rms, degree
     - worst amplitude error, dB
     - latest settling, ns
   * - tt
     - 1.57
     - 0.81
     - 0.029
     - 50
   * - ss_hot
     - 2.47
     - 1.26
     - 0.045
     - 70
   * - ff_cold
     - 0.95
     - 0.50
     - 0.020
     - 40

The worst sample at ss_hot, seed 20261230, is under the 2.5 degree row by
0.03 degree, and the rms there is about the first choice's. The same sample
reads 92.18 degrees over the last 20 ns of its 400 cycles, since the phase
still relaxes when the settling rule fires. The DAC's branch mismatch is not
in the samples (R1), so the row is not closed by these figures.

The sensitivity screen did not carry over to the worst sample. With the
coupling 2.7 times the switch's (-0.633 deg/fF) the samples at ss_hot were
stopped after eight, and seed 20261230 read 3.58 degrees among them. That
seed is the worst of the first choice at all three corners. With the MIM and
resistor mismatch sections taken out it reads the same 92.98 degrees at
ss_hot (a00), so the MOS mismatch alone sets it.

The second round ran on the sizes before the tank closure (Tank bench and the
span, below). The closure raised the design current to 1.234 mA and the
coupling to 68 fingers, where the budget's share of 0.23 on 2 kohm gives 16
delayed fingers, and all 81 starts of the quad step settle in the stated
sequence with them (``make``). The second round's choice is not in the
budget: on the present sizes a share of 0.19 would give 12 fingers, not the
ten studied, and it has not run there.

Review of the redesign
----------------------

One reviewer got the specification, the plan and the change alone, and
worked cases by hand and with small-signal runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 36 4 56

   * - #
     - finding
     - sev
     - state
   * - R1
     - The worst of 30 seeds at ss_hot is 2.535 degrees. DAC branch mismatch
       (1.3 to 1.7 degrees rms, scaled from finding 11 by the higher
       sensitivity) and MIM mismatch (0.4 to 0.5 degrees) are not in the
       seeds.
     - B
     - Open: ``margintune:quadrature:mismatch``. The quad bench's Monte Carlo
       takes the kit's MIM and resistor mismatch sections on the coupling
       network's cap_cmim, rhigh and rppd parts, and on the present sizes
       reads a worst of 2.33 degrees at ss_hot. The DAC is not built and the
       bank and varactor are ideal bench capacitors in that bench.
   * - R2
     - The delayed fingers are mostly a static conductance beside the
       coupling device: DP carries 0.22 to 0.29 of CP's swing, and the
       quadrature transconductance falls by about a fifth, which fits the tt
       rms rising from 0.485 to 0.807 degrees.
     - B
     - Open. On the sizes before the tank closure, ten delayed fingers on
       2.5 kohm read a worst of 2.47 degrees at ss_hot; a coupling of 3 times
       the switch's width or a MIM of 10 times the gate failed the bank
       step's varactor rule of that time (quadrature sequence study). The
       present sizes keep a share of 0.23 on 2 kohm.
   * - R3
     - The span has no margin: up to +22.6 fF per output against about 20 fF
       of fill, and the resistors outside the core lengthen CP.
     - B
     - Open: ``margintune:bench:tune``. The size step counts the delayed
       gates' load through their resistors, and its span check at every
       corner still closes on the default specification.
   * - R4
     - Reverse starts at codes 0 and 31 at the six further corners and
       layout parasitics at DP were not run.
     - F
     - The quad step runs stated, reverse and neutral starts at every corner
       of the list and codes 0, 15 and 31 on the schematic; the extracted
       form waits for the qvco cell.
   * - R5
     - The lag sits at wRC of 3.2 to 4.4, far from its flat point, so the
       selecting share follows the resistor's spread and the code frequency.
       About 5 fingers on about 530 ohm would give the same share.
     - R
     - Tried. Four to eight fingers near wRC of 1, six on 530 ohm among
       them, held the reverse sequence at every start tried on the sizes
       before the tank closure (quadrature sequence study).
   * - R6
     - The tool and the loop-gain bench treat the coupling as purely
       imaginary; each delayed gate loads CP with 0.42 to 0.53 mS.
     - F
     - Open. The core benches tie DP and DN to the bias, so they read no
       coupling load (see R11).
   * - R7
     - The Monte Carlo's timing does not fit CI.
     - F
     - Open: the Monte Carlo is the ``montecarlo`` step outside ``run``; the
       cost table below.
   * - R8
     - A coupling_swapped fault that swaps only the coupling gates leaves
       the delayed fingers favouring the stated sequence.
     - F
     - Not built yet: ``margintune:fault:coupling_swapped``. The patch must
       swap the nets that feed CP and CN and the delayed resistors together.
   * - R9
     - The 2 kohm resistors add noise at the gates, and the lost swing costs
       1.1 to 1.6 dB of phase noise.
     - F
     - Not built yet: ``margintune:step:pnoise``.
   * - R10
     - The loop gain at ss, -40 C with the change was not measured.
     - R
     - Not built yet: ``margintune:bench:cal``.
   * - R11
     - The core's own benches tie DP and DN to the bias, which leaves the
       coupling load out of G/C.
     - F
     - Open, with R6.

Quadrature bench cost
---------------------

Runs of the two-core bench at tt, code 15, mismatch on, one ngspice thread,
on a machine shared with other ngspice runs. The deviation is against 5 ps
with the default solver, over the windows from 30 ns on.

.. list-table::
   :header-rows: 1

   * - form
     - setting
     - CPU s per ns
     - phase deviation, degree
     - frequency deviation
   * - one instance per device
     - 5 ps
     - 0.064
     - 0
     - 0
   * - one instance per device
     - 8 ps
     - 0.045
     - 0.0027
     - 0.070 %
   * - one instance per finger
     - 5 ps
     - 2.49
     - 0
     - 0
   * - one instance per finger
     - 8 ps, KLU
     - 0.87
     - 0.0005
     - 0.059 %
   * - extracted core
     - 5 ps
     - 2.41
     - 0
     - 0
   * - extracted core
     - 8 ps, KLU
     - 1.09
     - 0.0020
     - 0.063 %

At ss_hot the phase relaxes with a time constant near 40 ns, and the
two-window rule fires while the phase is still up to 0.94 degree from its
final value. With the recommended settings, 30 samples at each locked corner
and 81 corner starts come to about 54 minutes of two cores, so the Monte
Carlo is the ``montecarlo`` step that ``run`` leaves out. KLU found a singular
matrix on one corner start of the schematic bench, so the starts run with the
default solver. A per-finger netlist gives each finger unshared diffusion and
oscillates about 6 % lower than the schematic (2.242 against 2.385 GHz at tt).

A 400-cycle sample with one instance per finger, seed 20261223, on the build
of 35580b1, one ngspice thread per core with all eight cores busy, cost the
CPU seconds below. The deviation is against 8 ps over the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - step
     - CPU s
     - phase where the rule fires, degree
     - phase deviation, degree
     - frequency deviation
   * - tt
     - 8 ps
     - 187
     - 88.537
     - 0
     - 0
   * - tt
     - 12 ps
     - 141
     - 88.529
     - 0.008
     - 0.12 %
   * - tt
     - 16 ps
     - 110
     - 88.507
     - 0.030
     - 0.29 %
   * - ss_hot
     - 8 ps
     - 184
     - 87.683
     - 0
     - 0
   * - ss_hot
     - 12 ps
     - 136
     - 87.667
     - 0.015
     - 0.13 %
   * - ss_hot
     - 16 ps
     - 108
     - 87.645
     - 0.037
     - 0.31 %

The rule fired at 50 ns at tt and 70 ns at ss_hot. At tt the phase closes on
its final value with a time constant near 6 ns after the first window. At
ss_hot it was still moving by 0.01 degree per window at the end of the run,
and read 87.82 degrees there against 87.68 where the rule fired. The cheapest
setting measured, 16 ps, with each run cut to 100 ns, the latest settling
with two windows to spare, would cost about 61 s a sample, or about 46 minutes
of two cores for the 90 samples. The test stage alone takes 34 minutes of the
60 (Measurements below), so the Monte Carlo stays out of ``run``, in 8 ps
steps and 400 cycles, which also give the phase at the end of the run. A cost
that fits needs a shorter run, such as a start from the settled state of the
nominal bench.

That start was tried on the same bench (build of 476bb3d, ideal bench
capacitors, one instance per finger, 8 ps with KLU, code 15) in two forms.
The first took every node voltage and both spiral currents from the end of a
400-cycle run without mismatch and started the sample from them without an
operating point. ngspice sets only named nodes that way, not the internal
gate, source and noise nodes of the kit's PSP devices, which start at 0 V. At
the first step the tank nodes fall by 0.23 V within 1 ps, and a run without
mismatch reads 52.98, 73.05 and 82.15 degrees in its first three windows
against 90.01 at the end of the long run. KLU also refused an initial
condition on the supply node. The second form holds the slow nodes (coupling
and delayed gates, divider, tails and each tank's common mode) at their means
over the whole periods of the long run's last 10 ns during the operating
point, and starts with a 10 mA kick instead of 1 mA.

.. list-table::
   :header-rows: 1

   * - corner, seed
     - start
     - rule fires, ns
     - phase there, degree
     - phase at the end, degree
   * - tt, no mismatch
     - held slow nodes, 40 ns run
     - 40
     - 90.023
     - 90.023
   * - tt, no mismatch
     - 10 mA kick alone, 40 ns run
     - 40
     - 89.966
     - 89.966
   * - tt, 20261223
     - as the step, 163 ns run
     - 50
     - 88.530
     - 88.576
   * - tt, 20261223
     - held slow nodes, 200 ns run
     - 40
     - 88.526
     - 88.585
   * - tt, 20261230
     - as the step, 163 ns run
     - 50
     - 89.631
     - 89.616
   * - tt, 20261230
     - held slow nodes, 60 ns run
     - 40
     - 89.569
     - 89.561
   * - ss_hot, 20261223
     - as the step, 163 ns run
     - 70
     - 87.671
     - 87.819
   * - ss_hot, 20261223
     - held slow nodes, 200 ns run
     - 60
     - 87.514
     - 87.781
   * - ss_hot, 20261230
     - as the step, 163 ns run
     - 70
     - 89.550
     - 89.537
   * - ss_hot, 20261230
     - held slow nodes, 80 ns run
     - 60
     - 89.405
     - 89.393

The held start saves one window of the rule and removes the growth of the
oscillation, but each sample keeps a slow mode of its own. The 200 ns run at
ss_hot still moved by 0.012 degree per window at its end, a time constant near
95 ns, and the one at tt by 0.0015. The coupling gates' bias (20 kohm on the
2.8 pF coupling MIM, 56 ns) and the divider's decoupling set that mode, and
the mismatch moves the gates' mean voltage under the swing, so a preset from
the run without mismatch starts it no closer. Reading a sample within 0.05
degree of its end value at ss_hot takes about 200 ns from either start, at
least 175 CPU s a sample, or about 2.2 hours of two cores for the 90 samples.
This is the third attempt at the cost after the time step and KLU and after
cutting the run, and the Monte Carlo stays out of ``run`` with its fresh
start. A shorter time constant in the coupling bias would change the design
and was not tried.

Monte Carlo with the tank cells
-------------------------------

The Monte Carlo held each tank's bank and varactor as ideal bench capacitors,
which draw no mismatch. Since the bank and varactor cells exist, the
``montecarlo`` step runs on a bench of its own in which each core has its
bank cell at code 15 and its varactor cell at VTUNE = VDD/2, and the bench
capacitor on each output holds only the MIM fill and the wiring budget. The
quad step's starts and predictor keep the ideal capacitors (cost below).

The share of the bank's MIM units follows from the kit's mismatch section,
which draws each cap_cmim's area capacitance with a sigma of 1 % over the
square root of its area in square microns. A unit of 5.67 um square
(32.1 um², about 49 fF) then has a sigma of 0.176 %, or 0.086 fF. At code 15,
15 units are on at each output, 0.335 fF, and a core's frequency follows the
mean of its two outputs, 0.237 fF. The two-core bench of the predictor with
the cells moved a core by 0.0167 % of frequency per fF on both outputs, so
each core moves by 0.0039 % and the two cores apart by 0.0056 % rms. With the
sensitivities of 31 to 39 degrees per percent at tt, 44 to 50 at ss_hot and 23
to 31 at ff_cold, the bank's MIM adds 0.17 to 0.22, 0.25 to 0.28 and 0.13 to
0.17 degree rms. Added in quadrature to the ideal bench's rms of 0.62, 1.08
and 0.39 degree, that gives about 0.65, 1.11 and 0.42. The varactor's and
the switches' share was not estimated by hand.

The ``montecarlo`` step of 5c7c712 on its own build, the same seeds as
before (20261223 to 20261252), 12 ps steps, read:

.. list-table::
   :header-rows: 1

   * - corner
     - worst phase error, degree
     - rms, degree
     - worst at the end of the run, degree
     - largest move after the rule, degree
     - worst amplitude error, dB
     - latest settling, ns
   * - tt
     - 1.23
     - 0.59
     - 1.21
     - 0.08
     - 0.015
     - 50
   * - ss_hot
     - 1.81
     - 0.86
     - 1.73
     - 0.18
     - 0.024
     - 60
   * - ff_cold
     - 0.83
     - 0.41
     - 0.82
     - 0.01
     - 0.009
     - 40
   * - tt, one instance per device
     - 7.97
     - 3.96
     - 7.64
     - 0.35
     - 0.092
     - 40

Every locked corner is under the 2.5 degree row, and the 1.5 degree stretch
row is still missed at ss_hot. The worst sample at every corner is seed
20261223. The rms at tt and ff_cold lies within 0.06 degree of the hand
figure above. At ss_hot it is 0.86 against about 1.11, lower than with the
ideal capacitors. The cells' loss lowers the tank's Q, and the sensitivity
there fell from 59 to 44 to 50 degrees per percent, which outweighs the
MIM's share. So the bank's MIM adds no more than the hand figure's few
tenths of a degree. The first tt sample without KLU agreed within 2e-8
degree. The step took 84 minutes of seven workers on six cores, 503 CPU
minutes in all, while a CI run held the other two cores. The samples still
carry no DAC mismatch.

With the cells the starts at every corner and code settled in the stated
sequence as before (a study build of 5c7c712, in which the quad step ran on
the cells): 81 of 81, the latest after 239 cycles (fs, code 31, reverse), the
largest move after the rule 0.65 degree (ss_hot, code 31, reverse). The
predictor read offsets of +0.327, +0.238 and +0.418 % against +0.326, +0.262
and +0.420 on two cores, and sensitivities of 39.2, 49.7 and 31.1 degrees per
percent against 31.1, 44.4 and 22.6, at tt, ss_hot and ff_cold.

That build's default build took 150 CPU minutes against 69 with the ideal
capacitors, since a start costs three times as much (below), which would
take the CI test stage past its hour. The starts and the predictor therefore
stay on the ideal capacitors, whose values the size step takes from the same
cells' bench figures.

Quadrature predictions
----------------------

The quadrature frequency offset and the phase-error sensitivity were
predicted from the tables, small-signal and with a large-signal model of the
switch and coupling device, and compared with two-core runs with a known
capacitance step. The sense of both was right in every case, but the figures
missed the 25 % aim: the offset by 40 to 90 % at most points (4 times at
ss_hot stated), the sensitivity by 1.5 to 3 times at tt and ff_cold. The
coupling device drops out once a cycle, which a small-signal coupling factor
(m of about 0.05 at tt) misses by 5 times on the offset and 15 times on the
sensitivity.

The quad step now predicts both from a describing-function bench instead.
The I core runs alone with its coupling gates driven through the network by
an ideal quadrature source at its own free-running amplitude and common
mode, and the Q core stays in place so that I's outputs keep their load. The
drive is swept from the free-running frequency up in steps of 0.1 %. The
core locks to the drive, and the frequency where the I-to-Q phase crosses 90
degrees is the predicted quadrature frequency. With the cores' own
frequencies f_I and f_Q, each core's phase follows the swept curve shifted by
its own frequency, so the error is half the curve's fall times f_I - f_Q.
Two cores with the bench capacitors 2 fF apart either way check both
figures. The quad step of 6935689 read, at code 15:

.. list-table::
   :header-rows: 1

   * - corner
     - offset predicted
     - offset on two cores
     - sensitivity predicted, degree per %
     - sensitivity on two cores, degree per %
   * - tt
     - +0.361 %
     - +0.323 %
     - 39.3
     - 34.5
   * - ss_hot
     - +0.253 %
     - +0.237 %
     - 58.9
     - 59.4
   * - ff_cold
     - +0.461 %
     - +0.441 %
     - 28.8
     - 22.5

The offsets agree within 12 % and the sensitivities within 28 %, all in the
same sense, inside the step's factor of two. The higher sensitivity at
ss_hot matches its larger Monte Carlo error. The 2 fF step moves the cores'
own frequencies about 0.065 % apart. The bench is a simulation, so the tool
still does not size the selector from the tables;
``margintune:quadrature:sizing`` holds that open.

Tank bench and the span
-----------------------

The tune step runs one core with its spiral model, bank and varactor cells at
every corner of the list. Its first form stepped the 32 codes and VTUNE in one
transient per corner at the design current, 0.931 mA, and the size step
predicted each code's frequency from the devices' small-signal capacitance.
Three attempts followed, each on the default specification.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - attempt
     - span, least overlap
     - run
   * - first form, design current, small-signal prediction
     - span 15.28 % to 20.04 %, under 18 % at six corners; overlap -4.0 %
       at ss_hot and 11.4 % at ss_cold; code 0 2.5 % to 5.8 % under the
       prediction
     - tune step of the first form
   * - the same sizes, tail at the current the calibration would choose
       (0.774 mA at tt, 0.581 mA at ff_cold)
     - span 18.36 % at tt, 16.70 % at ff_cold
     - study decks of the tank bench at codes 0 and 31, VTUNE = VDD/2,
       150 ns
   * - plan and size closed on the devices' capacitance over the swing at
       the calibrated current, varactor sized at every corner about the
       oscillation's common mode
     - span 18.59 % to 23.26 %, least overlap 31.6 % (ss_cold), monotonic at
       every corner
     - ``make`` on the default specification, tune step

The study decks of the first sizes at tt, code 0, read 2.5823 GHz with the
bank cell, 2.5793 GHz with the bank replaced by ideal capacitors of the bank
step's figures and 2.5810 GHz with the varactor replaced, against 2.6735 GHz
predicted, while the core's AC bench agreed with the prediction within 1 %.
Neither cell accounts for the gap. One core on an ideal tank at the plan's
sizes oscillated 3 % to 5 % under its small-signal tank frequency: the pairs
swing 0.85 V to 0.95 V differential peak, and their capacitance over the
swing exceeds that at the bias point by 125 fF on each output at tt, code 0,
and 60 fF at code 31 at the design current. Code 0 falls further than code
31, so the span narrows. At the calibrated current the swing is a little
smaller but the excess remains.

The plan and size steps now measure that excess at every corner's calibrated
current and close on it. The plan's inductance falls from 3.94 nH to its
3.0 nH floor, the spiral from 4 turns of 15.5 um on 124 um to 3 turns of
20.5 um on 169 um (300 um outside), the design current rises from 0.931 mA
to 1.234 mA, and no fixed MIM fill remains. The calibrated currents are DAC
codes 8 to 13, 0.774 mA to 1.258 mA. The tank bench then reads every code of
every corner within 0.25 % of the size step's oscillation frequency, where
the small-signal frequency misses code 0 by 0.6 % to 4.9 %. The excess at
code 0 runs from 40 fF (ss_cold) to 227 fF (ff_hot_low), at code 31 from
-64 fF to 140 fF.

In the plan step the ideal tank's bank loss left out the corner's MIM
factor that its capacitance carried. With it counted (5707373) the design
current is 1.230 mA and the device widths fall by about 0.3 %. The tank
bench of that build reads spans of 18.51 to 23.17 %, a least overlap of
33.0 % of a step (ss_cold, code 23), and every code monotonic.

With the varactor swept about the core's DC operating point, the third
attempt first read an overlap of 4.5 % at ss_cold between codes 23 and 24.
The oscillating tank's common mode there sat at 0.375 V against the
operating point's 0.458 V, so the varactor's gate saw less overdrive at
VTUNE 0 and its range in the tank was 0.68 of its own sweep. The plan's
ideal-tank runs now also read the common mode, the varactor is swept about
it, and the rule of 1.35 largest bank steps is applied at every corner. It
governs at ss_cold and gives 33 fingers, up from 26.

The first form settled each code for 80 cycles after the step. At ss_hot code
16 still read 2.3332, 2.3328 and 2.3322 GHz in successive 10 ns pieces of
that segment and 2.3305 GHz in its reading segment, as the bottom plates of
the four bits that had turned off rose through their long pull-ups. Each
code now runs its own transient from its operating point. In those runs the
frequency settles within 0.01 % some 25 cycles after the kick and 10 cycles
after a VTUNE step at tt, code 0, and ss_cold, code 23.

One reviewer, given the specification, the plan and a description of this
change, reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 4 56

   * - #
     - finding
     - sev
     - state
   * - T1
     - The tune figures are taken at an estimate of the calibrated code, not
       at the code the calibration writes. An error of three or four LSB
       could use up the span margin at ff_cold.
     - F
     - Open. The calibration is not written (``margintune:step:calibrate``),
       and the qvco cell's tune bench waits for the qvco cell
       (``margintune:bench:tune``).
   * - T2
     - At 3.0 nH, the plan's floor, the span keeps about 0.6 points at
       ff_cold, some 60 fF on each output, and the bank's wiring, the
       coupling wires and the spiral's extraction are not counted yet.
     - B
     - Open. The bank cell's extracted wiring is ``margintune:cell:bank``;
       the rest waits for the qvco cell.
   * - T3
     - The excess capacitance is measured on one core on an ideal tank. The
       other core's coupling gates, the quadrature offset from resonance
       and the real DAC at TAIL are left out.
     - F
     - Open until the qvco cell's tune bench exists.
   * - T4
     - Linear interpolation of the excess in the code is not shown to hold.
     - F
     - ``tests/tune.test`` tune-predicted-CORNER holds every code of every
       corner within 1 % of the tank bench, and the worst is 0.25 %.
   * - T5
     - A varactor sized on a small-signal sweep about a shifted common mode
       loses most of its range to the swing.
     - B
     - The varactor step sweeps in a 2.45 GHz transient at 0.6 V and 1.0 V
       differential peak, not small-signal, now about the oscillation's common
       mode. The tank bench reads a least overlap of 31.6 %;
       ``tests/tune.test`` tune-overlap-CORNER.
   * - T6
     - The qvco cell's tune bench will meet the bottom-plate drift again,
       and a DC start of two cores carries no sequence.
     - F
     - Open with ``margintune:bench:tune``.
   * - T7
     - The pull-ups' time constant is the design's, and the calibration must
       wait it out after each bank change.
     - M
     - Open with ``margintune:step:calibrate``.
   * - T8
     - Phase noise at the new current, the voltage-limited swing and the
       varactor's steep part near VTUNE 0.1 V to 0.4 V.
     - B
     - Open with ``margintune:bench:pnoise``.
   * - T9
     - The quadrature evidence predates this change, and DAC branch
       mismatch grows with the higher codes.
     - B
     - The quad step's starts run on the new sizes in ``make``. The
       ``montecarlo`` step on them reads worsts of 1.47, 2.33 and 1.01
       degrees at tt, ss_hot and ff_cold (Quadrature sequence study). DAC
       mismatch is not in the samples, and ``margintune:quadrature:mismatch``
       holds the row.
   * - T10
     - Headroom and loop gain at ss, -40 C at the higher current.
     - B
     - The check step's op and AC benches run at every corner; the sizing
       reads a loop gain of 2.50 at ss_hot, code 31, and 3.26 at ss_cold.
       The cal bench is ``margintune:bench:cal``.
   * - T11
     - The varactor form departs from the plan's preference.
     - M
     - The MIM-coupled form rises with VTUNE at every corner in the varactor
       step's sweeps (Decisions above).
   * - T12
     - The spiral's diameter is ambiguous.
     - M
     - The spiral step states the geometry with its outer diameter, 300 um
       for the 169 um inner one.

Measurements
------------

These are benchmarks taken on this machine, not timed tests. Each row names
its cores; ``.ci/run`` ran under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - what
     - seconds
     - run
   * - ``.ci/run``, test stage (``make test``: the default build from source,
       tune and quad steps included, and 630 cases)
     - 2058
     - clean clone of 35580b1, empty HOME, 630 passed and 0 failed; the
       sign-off stage after it took 13
   * - ``make test`` alone on a clean clone of 6935689, empty HOME (the
       default build with the quad step's predictor, and 648 cases)
     - about 2280
     - cores 0 and 1; the other six cores ran the ``montecarlo`` step
   * - tune step, 288 runs (32 codes at nine corners)
     - about 420
     - four workers on four cores, the test build of d021b16
   * - one code of the tank bench, 71 ns at 8 ps, tt, code 0
     - 12.6
     - one core, a study copy of that code's deck; the step runs 50 ns at
       10 ps
   * - plan step, two passes of one core on an ideal tank (18 runs of 70 ns
       each)
     - 93
     - four workers on four cores, a study build of the same code
   * - ``.ci/run``, test stage (652 cases)
     - 2875
     - clean clone of e7bbe3e, empty HOME, 652 passed and 0 failed; the
       ``montecarlo`` step ran on the other six cores; sign-off 14
   * - one start on the bench with the cells against one with ideal tank
       capacitors, tt, code 15, reverse, 400 cycles at 8 ps
     - 56.8 against 19.1 (CPU)
     - one core each, the other six running the ``montecarlo`` step
   * - one Monte Carlo sample with the cells, tt, seed 20261223, 400 cycles
       at 12 ps, one instance per finger against the core's extraction by
       Magic (no resistance) in the same bench
     - 343 against 333 (CPU)
     - all eight cores busy, the build of 5c7c712
   * - ``montecarlo`` step, 121 runs, with the cells
     - 5030 (30170 CPU)
     - seven workers on cores 2 to 7, the build of 5c7c712
   * - ``margintune run`` of the default specification, every step but the
       Monte Carlo, with the quad step's 200-cycle starts and decay runs
     - 1035 (6000 CPU)
     - eight workers on eight cores, the build of d72eb9a
   * - ``montecarlo`` step, 130 runs with the cells, 140-cycle samples and
       nine 480-cycle runs
     - 4039 (23500 CPU)
     - six workers on cores 2 to 7 while ``.ci/run`` ran on cores 0 and 1,
       the build of d72eb9a
   * - ``.ci/run`` of a clean clone of d72eb9a, to the end of the test stage
       (the default build and 665 cases, two of which failed and were mended
       in ff33585)
     - about 4230
     - cores 0 and 1, while the ``montecarlo`` step ran on the other six

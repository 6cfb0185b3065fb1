Simulation cost
===============

Every bench is a plain ngspice deck run by the sign-off command, which loads the kit's
devices with ``ngbehavior=hsa``. The whole-converter decks simulate every analog block as
transistors from the schematic netlists, with estimated wire loads. The logic is simulated
in one of two views:

.. list-table::
   :header-rows: 1

   * - view
     - what runs
     - decks
   * - co-simulated
     - ``rtl/umasar_sar.sv`` in Icarus through XSPICE d_cosim, with input bridges at VDDD/2
       carrying each net's Liberty input capacitance, and a buffer and an output bridge on
       each output with the rise and fall delays and the 20 to 80 % edges that OpenSTA
       finds through the synthesised netlist at the corner's nearest Liberty
       (``rtl/cosim_view.tcl``, design notes, Liberty corners of the co-simulated logic)
     - convert, ramp, ripple, wake, sleep, and one of the two converters of decide
   * - gates
     - the synthesised netlist on the kit's cell SPICE, 145 cells and 1,861 transistors
     - power, and the other converter of decide

The logic's transistors took about 90 % of every Newton iteration of the first cut, whose
benches ran the gates through a step limiter of their own on libngspice. A conversion then
cost 54 to 70 s of CPU alone and about 130 s with eight runs sharing the machine, and CI
took 111 to 117 minutes (CI on eight cores, below).

Transient settings
------------------

The comparator integrates and regenerates in a few hundred picoseconds, and a step that
crosses it in too few points decides by the step sequence rather than by the input. Each
setting below was judged on the convert deck at tt with the co-simulated logic: eleven
conversions and 110 decisions, about 20 of them on residues under 1 LSB. A wrong decision
is one whose bit disagrees with the sign of a differential top-plate voltage of at least
0.2 LSB at the rise of CLKC, which is how the deck's post script counts wrong_decisions.
Every run used trapezoidal integration. CPU is the run's ``Total analysis time`` from
``rusage everything``, with four to six other runs sharing the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - solver
     - largest step
     - chgtol
     - wrong decisions
     - CPU (s, eleven conversions)
   * - sparse (default)
     - 0.2 ns
     - 1e-15
     - 0
     - 213
   * - sparse
     - 0.2 ns
     - 1e-16
     - 0
     - 279
   * - KLU
     - 0.2 ns
     - 1e-15
     - 1 (residue of -0.38 LSB)
     - 160
   * - KLU
     - 0.2 ns
     - 1e-16
     - 0
     - 214
   * - KLU
     - 0.5 ns
     - 1e-15
     - 3 (residues of 0.53 to 1.36 LSB)
     - 114
   * - KLU
     - 0.15 ns
     - 1e-15
     - 0
     - 194

These runs used the first co-simulated view, whose outputs were half an edge late (design
notes). With that corrected, the CI run of commit eb4d59a at KLU and 0.15 ns decided a
residue of +0.51 LSB the wrong way in the convert deck at tt. Its deck was run again with
each of the settings below (ten of its 110 decisions see residues within 0.5 LSB):

.. list-table::
   :header-rows: 1

   * - solver
     - largest step
     - tolerances
     - wrong decisions
     - CPU (s, eleven conversions)
   * - KLU
     - 0.15 ns
     - chgtol=1e-15 (as in CI)
     - 1 (residue of +0.51 LSB)
     - not recorded
   * - KLU
     - 0.15 ns
     - chgtol=1e-15, reltol=1e-4
     - 0
     - 340
   * - KLU
     - 0.15 ns
     - chgtol=1e-15, reltol=3e-4
     - 0
     - 254
   * - KLU
     - 0.15 ns
     - chgtol=1e-16
     - 0
     - 233
   * - KLU
     - 0.1 ns
     - chgtol=1e-15
     - 0
     - 234
   * - KLU
     - 0.1 ns
     - chgtol=1e-16
     - 0
     - 270

The run at a relative tolerance of 1e-4 is taken as the reference. The 0.1 ns step read
its codes exactly; chgtol=1e-16 differed at mid-scale, where the first residue is 0.0 LSB.
The same CI run read a ripple shift of 1.0 LSB at mismatch sample 1, whose comparator offset
is about 9 LSB, so that several of its decisions fall within an LSB of the shifted threshold.
Run again, that deck read 0.25 LSB at a 0.1 ns step (348 s for seventeen conversions), 0.5
at chgtol=1e-16 (339 s) and 0.5 with both (413 s): at that sample the figure moves by a
quarter to three quarters of an LSB with the setting.

Every whole-converter deck on the co-simulated logic, and decide, use KLU, chgtol=1e-15 and
a 0.1 ns largest step (``benches/bench_pins.spice`` and each deck's ``tran`` line), and the
row wrong_decisions holds it at every corner. The planted fault that puts the convert deck
back to a 0.5 ns step read four wrong decisions at tt. The decks were run by hand from the
run folders that ``signoff sim`` or CI wrote, with the setting edited in ``run.sp``::

    signoff sim signoff/umasar.toml convert --corner tt --samples 0 --at dly0=1 --at vdd=1.8 --at vddd=1.8 --out /tmp/sim_conv
    cd RUN_FOLDER && ngspice -b run.sp

The decide deck, which holds both views, took 968 s at tt with the sparse solver at 0.2 ns
and 592 s with KLU at 0.15 ns. The power deck keeps a 0.2 ns step,
because at 1 ns the reference currents ring and read about ten times high; sleep converts
nothing and takes a 1 ns step, which read its current 4.6 % above a 0.2 ns run.

Cost of a conversion
--------------------

Each figure is the deck's ``Total analysis time`` over its conversions, for runs of
``signoff sim signoff/umasar.toml BENCH --corner CORNER --samples 0`` with four to seven
other runs sharing the machine (alone below). The co-simulated rows ran at a 0.15 ns
step, about a fifth cheaper than the 0.1 ns that the decks now take (Transient settings);
the decide rows ran at 0.15 ns too. The runs inside CI are in CI on eight cores.

.. list-table::
   :header-rows: 1

   * - view
     - deck
     - corner
     - conversions
     - CPU alone (s)
     - a conversion alone (s)
   * - co-simulated
     - convert
     - tt
     - 11
     - 194
     - 17.7
   * - co-simulated
     - convert
     - ss_cold
     - 11
     - 200
     - 18.2
   * - co-simulated
     - convert
     - ff_hot
     - 11
     - 196
     - 17.8
   * - co-simulated
     - ramp
     - tt
     - 13
     - 226
     - 17.4
   * - co-simulated
     - ripple
     - tt
     - 17
     - 293
     - 17.2
   * - gates
     - power, sparse solver
     - tt
     - 5
     - 930
     - 186
   * - gates
     - power
     - tt
     - 5
     - 547
     - 109
   * - gates
     - power
     - ss_cold
     - 5
     - 545
     - 109
   * - both
     - decide
     - tt
     - 3 on each view
     - 635
     - 212 a pair
   * - both
     - decide
     - ss_cold
     - 3 on each view
     - 674
     - 225 a pair
   * - both
     - decide
     - ff_hot
     - 3 on each view
     - 582
     - 194 a pair

A conversion on the gates costs about six times one on the co-simulated logic. The power
deck read 55.48 and 45.48 µW (analog and logic) with the sparse solver and 56.90 and
44.15 µW with KLU, 2.6 and 2.9 % apart; it uses KLU like every other converter deck, and
its row has a limit of 160 µW.

CI on eight cores
-----------------

Each whole run below is ``.ci/run`` on a clean clone of the named commit, with an empty HOME,
on this machine's eight cores; the wall and CPU times are those of bash's ``time`` around it.

.. list-table::
   :header-rows: 1

   * - commit
     - logic in the long benches
     - wall time
     - CPU (user)
     - result
   * - 2a4cc6e
     - gates, harness on libngspice
     - 111 min
     - 720 min
     - SIGNOFF OPEN, then failed on the test target's reading of the verdict line (design notes)
   * - 86c42fe
     - gates, harness on libngspice
     - 117 min
     - 755 min
     - SIGNOFF OPEN; .ci/run exited 0
   * - eb4d59a
     - co-simulated, plain decks, 0.15 ns
     - 21 min
     - 141 min
     - SIGNOFF FAIL: wrong_decisions read 1 at tt and supply_ripple_margin_mismatch 1.0 LSB
       at sample 1 (Transient settings)
   * - 83ad9f2
     - co-simulated with outputs scaled by VDDD, 0.1 ns
     - stopped after 13 min
     - not recorded
     - convert at tt had not finished after 12 minutes of CPU (design notes, Co-simulated
       outputs at a fixed level)
   * - fe2f372
     - co-simulated, plain decks, 0.1 ns
     - 29 min
     - 187 min
     - SIGNOFF OPEN; .ci/run exited 0 (the script's own line: 1,743 s)
   * - 301e90b
     - as fe2f372; only the documents and the pending list differ
     - 27 min
     - 176 min
     - SIGNOFF OPEN; .ci/run exited 0 (1,606 s), the machine otherwise idle
   * - a541985
     - as 301e90b, with decide's code_diff the plain code difference again
     - 29 min
     - 188 min
     - SIGNOFF OPEN; .ci/run exited 0 (1,709 s), the machine otherwise idle
   * - 1da05bd
     - as a541985, with the circuit repairs (buffered register clock, BOOT's third design,
       the top-plate tie) and the comp_noise deck
     - 28.5 min
     - 193 min
     - SIGNOFF OPEN; .ci/run exited 0, the machine otherwise idle; spec 1,390 s, faults 312 s
   * - 94c25ef
     - as 1da05bd; only the documents and the pending list differ
     - 28.8 min
     - 193 min
     - SIGNOFF OPEN; .ci/run exited 0, the machine otherwise idle; spec 1,406 s, faults 312 s
   * - 7d16801
     - as 94c25ef, with the nor3b switch decode, the wider 256 switches and row
       vcm_buffer_offset, on another machine of the same kind
     - 37.3 min
     - 251 min
     - SIGNOFF OPEN; .ci/run exited 0 (2,233 s), the machine otherwise idle; spec 1,937 s,
       faults 290 s
   * - 802ee61
     - as 7d16801, with decide saving no node that its figures do not use
     - 31.0 min
     - 206 min
     - SIGNOFF OPEN; .ci/run exited 0 (1,857 s), the machine otherwise idle; spec 1,531 s,
       faults 321 s
   * - 0aa7b7e
     - as 802ee61; only the documents differ, on another machine of the same kind
     - 58.1 min
     - 393 min
     - SIGNOFF OPEN; .ci/run exited 0 (3,477 s), the machine otherwise idle; spec 2,914 s,
       faults 554 s

The run of fe2f372 was made as::

    git clone /work/main /tmp/ci/umasar && cd /tmp/ci/umasar
    HOME=/tmp/ci/home CI=true /usr/bin/time -v bash .ci/run < /dev/null

with no other simulation on the machine but one ``make convert`` (one core, 4 minutes of
CPU) in its first ten minutes. Its spec group took 1,431 s and the planted faults 307 s.
Inside it the CPU of a conversion, each run's ``Total analysis time`` over its
conversions, was:

.. list-table::
   :header-rows: 1

   * - deck
     - view
     - runs
     - CPU a conversion (s)
   * - convert
     - co-simulated
     - tt, ss_cold, ff_hot
     - 26.3, 26.4, 26.9
   * - convert
     - co-simulated
     - five mismatch samples at tt
     - 26.0 to 27.2
   * - ripple
     - co-simulated
     - tt, ss_cold, ff_hot and five samples
     - 20.9 to 22.1
   * - wake
     - co-simulated
     - tt, ss_cold, ff_hot
     - 20.7, 23.4, 23.8
   * - power
     - gates
     - tt
     - 112
   * - decide
     - both
     - tt, ss_cold, ff_hot
     - 264, 271, 241 a pair

In the CI run of 0aa7b7e, whose circuit is that of 802ee61 and whose figures read the same
to the last digit, the decks took 1.4 to 2.6 times the CPU: convert 47.7 to 67.1 s a
conversion (525 to 738 s for eleven), ripple 43.4 to 52.2 s (738 to 887 s for seventeen),
wake 743 to 853 s a deck, power 213 s on the gates (1,067 s) and decide 515, 494 and 490 s
a pair at tt, ss_cold and ff_hot. Eight convert decks that ``signoff sim`` ran on the
same machine before it, with two to six other runs beside each, took 47.9 to 66.6 s a
conversion as well, so the machine, not the circuit, set that cost. At that speed decide's
1,546 s at tt is about 43 % of the bench's 60-minute limit.

In the CI run of 802ee61 they were: convert 20.4 to 26.0 s a conversion (tt, ss_cold, ff_hot,
the two runs at DLY = 00 and five samples; 224 to 286 s for eleven), ripple 19.0 to 29.1 s
(324 to 495 s for seventeen), wake 419 to 473 s a deck, power 150 s on the gates (778 s)
and decide 334, 342 and 320 s a pair at tt, ss_cold and ff_hot. The run of 7d16801, whose
circuit is the same, took 28.8 to 38.1 s a convert conversion, 24.3 to 36.0 s a ripple
conversion, 894 s for power and 360 to 398 s a decide pair, and 37.3 minutes in all, so two
whole runs of one circuit on this machine differ by a sixth in CPU. Against the run of
1da05bd, on an earlier machine, decide takes 17 to 25 % and power 27 % more CPU, and the
gates that both run grew by 140 transistors (8 %) with the nor3b switch decode.

In the CI run of 1da05bd the same figures were: convert 22.8 to 25.0 s a conversion (tt,
ss_cold, ff_hot, the two runs at DLY = 00 and five samples; 250 to 275 s for eleven),
ripple 21.5 to 24.3 s, wake 21.1 to 21.9 s, power 118 s on the gates (612 s for its 2.6 µs)
and decide 287, 290 and 263 s a pair at tt, ss_cold and ff_hot.

The same power deck read 51.87 µW of analog power in this run against 56.90 µW in the
single-bench run above, whose deck held the same circuit with its pin network written out
in place of ``benches/bench_pins.spice``. The figure moves by about a tenth with the order
of the netlist, because the averaged current is mostly the switching spikes, which the
0.2 ns step samples coarsely; the row's limit is 160 µW.

Sweeps outside CI
-----------------

The make targets of the README ran side by side on the eight cores, with five to nine runs
sharing them, on commits d759158 to 61db726. CPU is each deck's ``Total analysis time``.

.. list-table::
   :header-rows: 1

   * - target
     - decks
     - CPU per deck (s)
     - wall (min)
   * - ``make -j2 crossings``
     - five crossings, each with six block benches and four convert runs of eleven conversions
     - convert 163 to 456
     - 32
   * - ``make -j3 dly00-corners``
     - convert at tt, ss_cold and ff_hot
     - 252 to 263
     - 5
   * - ``make decide-dly11``
     - decide at ss_cold, three input pairs
     - 1,360
     - 22
   * - ``make ripple-sweep``
     - eight ripple runs of seventeen conversions, four at a time
     - 345 to 440
     - 14
   * - ``make ripple-gates``
     - the ripple with the logic as gates
     - 3,709 (218 a conversion)
     - 62

Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix
that was made. Figures are from schematic simulations of the run named in the entry.

Delay cell with one starved inverter
------------------------------------

The first delay cell was a single current-starved inverter. Its falling delay depended on
how long RDY had been high, and in the SAR loop RDY is high for only a few nanoseconds, so
the ramp node had not returned to its rail before the next edge. The cell now has one ramp
for each edge of RDY, each fully reset while it is not in use, and a set-reset latch that
forms STB from the two. Both edges now see the same ramp (delay_check bench).

Delay ramp switch starving its source
-------------------------------------

With a 0.42 µm supply-side switch above each ramp source the switch, not the mirrored
current, set the ramp slope, so the delay no longer followed the bias. The switch is now
2 µm wide.

Comparator leakage in power-down
--------------------------------

With every PMOS of the comparator at 0.15 µm the idle devices leaked about 1 µA at ff_hot
in power-down, half the macro's budget. Every PMOS of the comparator is now 0.18 µm long,
which brings that leakage to about 40 nA (comparator power deck of the first cut, not a
signoff bench).

Comparator reset at ss_cold
---------------------------

With 1 µm precharge devices the comparator took 1.03 ns to reset at ss_cold, over its
1 ns share of the cycle. The precharge devices are now 3 µm on the latch outputs and 4 µm
on the integration nodes, and the reset takes about 0.77 ns (comp_check bench).

Comparator integration window too short for its noise
-----------------------------------------------------

Without added capacitance the integration nodes discharged in about 21 ps at ff_hot, which
leaves too much noise bandwidth for the 0.36 mV target. A 5 × 5 µm MIM capacitor on each
integration node stretches the window to about 124 ps. The noise figure that results is an
estimate from .noise weighted by the integration window, not a transient noise simulation.

Multi-finger comparator devices
-------------------------------

At W = 8 µm with nf = 2 the kit's nfet_01v8 model reports a negative Pclm and at W = 6 µm
gives wrong currents. The comparator uses single-finger devices repeated with mult.

VCM buffer mirror in triode
---------------------------

With a 1/1 µm PMOS mirror the mirror's diode node fell to 0.37 V at ss_cold and pushed the
input pair into triode. The mirror is now 3/0.5 µm, and the tail keeps 0.29 V at ss_cold
(vcm_loop bench).

Bootstrap bottom plate kicked below ground
------------------------------------------

In the first BOOT the boost capacitor's bottom plate was released about 60 ps after the
sampling phase began, before the input device had taken over, and it dipped to −0.33 V
while the gate charged. The release now waits about 1 ns through a weak stage into a small
MIM capacitor, and the dip is gone (boot bench). The remaining gate stress is in the
pending list.

Transient step of the whole-converter benches
---------------------------------------------

With a fixed largest step of 0.5 ns or more a latched comparator decision flipped from
one step to the next (both outputs changed at the same time point, 2.7 ns after the
decision and before STB), and the token register lost a strobe, so the conversion ended
after nine decisions. At a fixed 0.2 ns with gear integration a conversion cost about
123 s of CPU at tt, four to six times the plan's figure, and CI would have taken several
hours. The harness then kept 0.2 ns only around the clock edges and through each
conversion, allowed 5 ns while the converter idled, and integrated with the trapezoidal
rule, at about 57 s a conversion. The benches have since become plain decks (Benches driven
through the shared library).

Comparator decisions lost in the simulator's tolerance
-------------------------------------------------------

The first convert run at tt read an error of 3 LSB (function_tt missed), and eleven
conversions of one constant input (+0.64 V, tt) read codes from 922 to 928. The scatter
stayed with an ideal VCMB source in place of the buffer, with ideal references and input
drive, and with gear integration at a fixed 0.2 ns. Measuring the differential top-plate
voltage at each rising edge of CLKC showed the same residues in every conversion to within
0.05 LSB, while the comparator decided against the sign of residues of 0.5, 1.5 and once
3.5 LSB. The stored waveform of one such decision showed the cause: the simulator crossed the
comparator's whole integration and regeneration, about 0.5 ns, in three or four steps of
0.13 to 0.2 ns, with trapezoidal ringing of a few millivolts on the integration nodes, so the
decision followed the step sequence and not the input. The circuit had no fault here; the
benches did.

The harness then held a largest step of 50 ps while the comparator evaluated, from the
rise of CLKC (or the fall of STB just before it) until RDY rises, and kept 0.2 ns through
the rest of each conversion. Nine conversions of the
same input then all read 924 at tt and 925 at ff_hot, and every decision agreed with the
sign of its residue, down to 0.29 LSB at tt and 0.22 LSB at ff_hot. A step of 100 ps was
enough at tt but still decided two residues of +0.22 LSB the wrong way at ff_hot, where the
comparator is fastest. A relative tolerance of 1e-4 also cured it at tt but cost 1.5 to 3
times the CPU in the runs compared, and a trapezoidal time-step tolerance of 1 in place of 7 did not cure it
(Simulation cost, Comparator decisions). The decks that run in plain ngspice (power, sleep)
keep the fixed 0.2 ns step; their figures are currents, not codes.

Bias start-up device in a bad model bin at ss
---------------------------------------------

The first CI run stopped every whole-converter bench at ss_cold before its first time
step: the kit's model bin that holds a 0.42/20 µm pfet_01v8 has a negative Pclm at ss,
which ngspice's parameter check rejects (the harness of the time ran libngspice with that check on).
The start-up pull-up MP5 of BIAS is now 0.42/15 µm, whose bin is clean at tt, ss and ff; it
stays weak against the two 4/2 µm units of MN3. A two-nanosecond transient of the whole
converter with the check on now loads at all three corners (headers written like the
sign-off header of tt with the kit's ss and ff files).

Mismatch samples that printed only a count
------------------------------------------

In CI's run of commit 2ddd8da every mismatch sample of convert and of ripple read 0 LSB,
and as each bench printed nothing but that count, the five samples looked alike and
signoff could not see mismatch act on them, so rows function_mismatch and
supply_ripple_mismatch errored. Both benches now also print residue_mv, the differential
top-plate voltage at the tenth CLKC rise of one conversion, which moves with every
capacitor and device of the array and the comparator.

Benches that searched for their own transitions
-----------------------------------------------

The first convert, decide and ripple benches placed their inputs by searching for the
converter's own transitions, which cost 22 conversions in six decks for convert and more
for decide, so CI took 127 minutes. The benches now use fixed inputs as the plan's bench
table gives them, each bench is one deck, and the figures are chosen so that the
converter's own gain and offset cannot hide a fault: a minimax line through nine codes for
convert, twelve inputs half an LSB apart for the ramp, and dither near codes 341 and 682 for
the ripple.

Evaluation step held through every strobe
-----------------------------------------

The harness meant to hold its 50 ps step for 0.5 ns after STB falls, because CLKC rises one
gate delay later. It marked the strobe at every timepoint at which STB was high, so the
50 ps step was held for as long as STB stayed high, which is most of each decision cycle.
Two conversions at tt took 3,356 timepoints, 2,411 of them at 50 ps. The hold was moved to
the fall of STB. Nine conversions of +0.64 V then still read 924 at tt and 925 at
ff_hot in every conversion, as before the change, at 54 and 50 s a conversion with four
runs sharing the machine (Simulation cost).

Series source for the supply ripple
-----------------------------------

A zero-volt source in series with each supply, meant to carry the ripple, made a
conversion several times slower (one conversion had not finished after 150 s of CPU where
the same deck without the sources took 75 s). The ripple is now a piecewise-linear term of
the supply sources themselves.

Verdict line read as a whole line
---------------------------------

The test target accepted a sign-off run only if its last line was exactly ``SIGNOFF PASS``
or ``SIGNOFF OPEN``, but the line goes on with the design's name and the checks' summary
(``SIGNOFF OPEN umasar (not signed off): ...``). The CI run of commit 2a4cc6e on a clean
clone therefore failed at its end after an OPEN verdict. The target then took the verdict
word, which mended the symptom only, because the pipe into tee hid signoff's own exit status
(0 for PASS and OPEN, 1 for FAIL, 2 for ERROR). The target now runs the pipe under
``pipefail``, so that status is the gate and the text of the line is not read.

Benches driven through the shared library
-----------------------------------------

The whole-converter benches of the first cut were Python commands around a step limiter
of their own on libngspice. The library ignores the sign-off command's ``.spiceinit``, so
every such deck paid about 100 s of subcircuit expansion without ``ngbehavior=hsa``, and the
synthesised logic's 1,721 transistors took about 90 % of every Newton iteration. A
conversion cost 54 to 70 s alone and CI took 117 of its 120 minutes. Every bench is now a
plain deck run by the sign-off command, with a post script where a figure needs
processing, and the long benches run the logic co-simulated from its RTL (Simulation cost).

Co-simulated registers with no delay
------------------------------------

The first co-simulated view took each output's delay as the arrival at its port less the
arrival at the path's first point. For a path launched by a register OpenSTA reports the
register's output pin as the first point, so every switch control and DOUT bit had a delay
of zero, and ngspice warned that the buffers' delays were below their limit. A register's
path is now timed from the clock edge at time zero, and only the paths from the STB port
(CLKC and DONE) subtract their start.

Comparator decisions under the sparse solvers
---------------------------------------------

With the co-simulated logic, trapezoidal integration and chgtol=1e-15, the convert deck at
tt decided every decision right with ngspice's default sparse solver and a 0.2 ns largest
step, but KLU at the same step decided a residue of -0.38 LSB the wrong way, and a 0.5 ns
step three residues of 0.5 to 1.4 LSB. The difference between the solvers is rounding in
the comparator's regeneration, which the integration crosses in a few steps. KLU with a
0.15 ns largest step then decided every decision right at all three corners, but once the
co-simulated outputs were corrected (Co-simulated outputs late by half their edge) CI's run
of that setting decided a residue of +0.51 LSB the wrong way at tt. The decks now take a
0.1 ns largest step with KLU, which read the same codes as a relative tolerance of 1e-4 at
about two thirds of its CPU (Simulation cost, Transient settings).

Liberty corners of the co-simulated logic
-----------------------------------------

The kit's Liberty has no corner at the sign-off corners' own temperature and supply, so the
co-simulated view of each corner takes its delays and edges from the nearest one, and is
that much off in the logic's timing. The decide bench holds the view against the gates at
every corner (rows logic_views_agree and logic_views_delay).

.. list-table::
   :header-rows: 1

   * - corner
     - process, temperature and supply
     - Liberty of sky130_fd_sc_hd
     - its temperature and supply
   * - tt
     - tt, 27 C, 1.8 V
     - tt_025C_1v80
     - 25 C, 1.80 V
   * - ss_cold
     - ss, 0 C, 1.62 V
     - ss_n40C_1v60
     - -40 C, 1.60 V
   * - ff_hot
     - ff, 85 C, 1.98 V
     - ff_100C_1v95
     - 100 C, 1.95 V

The rows at 1.62 V on the fast corner (settling_fast_delay_low_supply) first used the
ff_hot view with the delays of 1.95 V, so the logic's latency from STB to the switch drivers
was shorter there than in the gates, and that row's settling window was optimistic by the
difference. The ff_hot view now takes each delay and edge from ff_100C_1v65 wherever the
deck's VDDD is below 1.8 V, as a conditional in every model line, and its build fails if
the two Libertys do not time the same set of outputs. STB to SWP_T8 then rises in 0.72 ns
against 0.58 ns. In the CI run of commit 94c25ef settle_lsb read 0.0213 LSB on the 1.95 V
delays, and a single-bench run of convert at ff_hot with DLY = 00 and 1.62 V on commit
d6b291e (schematic) reads 0.0287 LSB with wrong_decisions 0 and err_lsb 0.4, against the
row's 0.25 LSB.

The crossings outside CI (``make crossings``) take their views from the kit's Liberty nearest
each crossing: ss_100C_1v60 at ss, 85 C and 1.62 V, ff_n40C_1v95 at ff, 0 C and 1.98 V,
ff_100C_1v65 at ff, 85 C and 1.62 V, and the sign-off corner's own for the passive
crossings, whose transistors are at ss_cold and ff_hot.

Co-simulated outputs late by half their edge
--------------------------------------------

The first decide run at tt (a single-bench run of ``signoff sim``, schematic, sparse solver
at a 0.2 ns step) found every output of the co-simulated logic about twice as late as the
gates' (STB to CLKC 0.39 ns against 0.19 ns falling and 1.64 ns against 0.89 ns rising), and
its tenth decision 9.5 ns late. The view applied the Liberty's delay, which
ends where the output crosses half the supply, before starting the bridge's ramp, so each
edge reached half the supply half a ramp late. The buffer's delay is now the Liberty's less
half the ramp. In the CI run of commit 301e90b (schematic) the tenth decision of the
co-simulated view is within 1.3 % of the gates' at tt, 5.3 % at ss_cold and 0.3 % at
ff_hot.

Co-simulated delays against the kit's cell netlists
---------------------------------------------------

With the ramp corrected, the co-simulated view is still slower than the gates on the short
paths. In a single-bench run of decide at tt (schematic, KLU at a 0.15 ns step) STB to the
CLKC fall took 0.24 ns against 0.19 ns, and STB to the first movement of the 256 pair 0.89
to 1.07 ns against 0.61 to 0.83 ns, while the rising CLKC agreed within 4 %. In the CI run of
commit 301e90b (schematic, 0.1 ns step) delay_ratio reads 1.44 at tt, 1.66 at ss_cold (whose
Liberty is at -40 C) and 1.31 at ff_hot against the row's 1.2. OpenSTA
reproduces the view's delays from the Liberty, so the view does what it is built to do. The
gates run the kit's cell SPICE, which has no layout parasitics, while the Liberty was
characterised with them, and the register's clock-to-output delay into a 33 fF net is where
the two part most. Which of the two the silicon follows is not known here, and the row
logic_views_delay stays pending with its figure, until the routed netlist of the OpenROAD
flow, with its extracted wire capacitance, gives a gates view with layout parasitics.

Code differences at small residues
----------------------------------

The decide inputs sit a quarter LSB above codes 512, 341 and 682, so some of their last
decisions see residues well under an LSB. In two single-bench runs of decide at tt
(schematic, sparse solver at a 0.2 ns step) that differed only in the co-simulated
converter beside it, the gates converter read 340 and then 339 for the input near 341. For
a while code_diff left out codes that parted at a decision within the 0.2 LSB margin in
both views. At the 0.1 ns step the two views read the same codes at all three corners in
the CI runs of commits fe2f372 and 301e90b, so code_diff is again the plain largest code
difference, and a parting at a small residue fails logic_views_agree.

Co-simulated outputs at a fixed level
-------------------------------------

The co-simulated view drives each output to the nominal VDDD through its bridge, while a
gate's high level follows its own supply. CLKC goes straight to the comparator's clock
devices, so under the ripple bench the view holds the comparator's clock level still where
the gates move it by the ripple's 50 mV. A view whose bridges drove a unit level that a
behavioural source scaled by the VDDD pin was tried in a CI run of commit 83ad9f2: convert at
ss_cold took 345 s, but at tt, at ff_hot and in every mismatch sample no convert run had
finished after 12 minutes of CPU, against about 4 minutes expected, and the run was stopped.
The view keeps the nominal level. The ripple deck with the logic as gates, whose outputs
follow VDDD (``make ripple-gates``, tt, ripple phase 0, commit d6b291e, schematic), read
shift_lsb 0 and residue_mv 1.5496, as the co-simulated view does in CI at that corner, so
the fixed level hides no shift there. It costs about an hour of CPU and runs outside CI.

The ripple's phase against the conversions was swept at tt in eight steps of 12.5 ns over
its 100 ns period (``make ripple-sweep``, commit 61db726, schematic). shift_lsb read 0 at
every phase, so no phase is worse than another at the nominal corner, and CI keeps phase 0.

Icarus model under a path with capitals
---------------------------------------

ngspice lower-cases the d_cosim model line, file names included, so a test with the Icarus
model under ``/tmp/CaseTest`` failed to open it, and ngspice only warned and ran on with no
logic. CI's clean clone may lie under such a path. The view's script now copies the model
to a lower-case path named by its content wherever the build path has capitals.

Comparator check run twice
--------------------------

comp_check had its analysis on a ``.tran`` line and ``run`` in its control block, so batch
mode ran the transient a second time after the block. The block now ends with ``quit``;
the single-bench run at tt after the change printed t_resolve_ns = 1.22, t_reset_ns = 0.51
and no sign errors; it was not compared with a run before the change.

decide record without the co-simulated top plates
-------------------------------------------------

The first decide runs that took residues for code_diff failed at all three corners with
"decide.dat lacks v(xcosim.xcore.topp)": the deck's save line for the co-simulated
converter had not been extended with its top plates. The post script refused the record,
as it must. The deck was mended, and no longer saves the top plates since code_diff went
back to the plain code difference (Code differences at small residues).

Decision capture gated from the STB port
----------------------------------------

The first logic clocked its 29 decision and sequencer flip-flops straight from the STB
port and gated CLKC with the same port. STB came from one 3/1.5 µm inverter in the delay
cell with 0.4 ns edges, and the comparator's outputs began to move 0.43 to 0.47 ns after
STB, so the flip-flops held their data by about 0.4 ns before any clock tree was added.
STB now drives one clkbuf_8, whose output clocks every register and is also the strobe
term of the CLKC gate, so the comparator resets only after the clock has reached the
register's pins. In a single-bench run of decide at tt after the change (schematic, gates
view) STB's 20 to 80 % edge took 0.08 to 0.09 ns, the register clock's 0.07 to 0.08 ns,
and the comparator first moved 0.467 ns after the register clock, a capture margin of
0.49 ns against the Liberty hold time; the co-simulated view now takes 0.1 ns for STB's
edge, as for every other input.

Switch controls one buffer apart
--------------------------------

The N side took each M control through a buffer from the P side's M net, so SWN_M8 fell
0.17 ns after SWP_M8 and every step of the array began with a differential glitch on the
top plates. Both sides now take M through their own buf_1 from the sequencer flip-flop and
their own nor2b gates, kept as kit cells, and the netlist check of the logic bench
requires the two buffers to hang on the same flip-flop output. OpenSTA gives SWP_M8 and
SWN_M8 the same delays at every corner of the co-simulated view.

Comparator outputs under unequal loads
--------------------------------------

OUTP drove 28 fF of cell inputs in the logic (27.99 fF at tt from the Liberty) and OUTN
none, an unequal load that gives the nominal comparator a threshold of its own. A first
repair took the high decisions from OUTP and the low ones from OUTN. The logic bench then
reported 46 failures, "invalid switch state" and "moved the wrong way": where the
comparator is reset by the CLK edge while a strobe is still on its way through the delay
cell, the strobe arrives with both outputs high, and the register set both the high and
the low bit of the pair, which turns on the VREFT and VREFB switches of one bottom plate
together. The decision is again one bit, taken from OUTP, but OUTP now drives one buf_2
and OUTN a mirrored buf_2 whose output is left open, so each comparator output carries one
cell input, 1.807 fF at tt, whatever synthesis makes of the gates behind the buffer.

Comparator noise estimate
-------------------------

No deck ran the comparator's .noise, so its 0.36 mV target rested on a hand estimate. The
comp_noise bench now makes an estimate from .noise at every corner. A transient of the
comparator with both inputs at the 0.9 V common mode gives the integration window T_int,
from the 50 % point of the CLKC rise to the moment the latch nodes have fallen 0.1 V below
VDDA, where the latch NMOS take over from the integrating nodes. A second instance is held
at the state the window ends in: CLKC high, both inputs at 0.9 V, and the integrating nodes
(SN, SP) and latch nodes (XN, XP) pinned to their transient voltages through 1 MH
inductors, which set the operating point and leave every node free in the noise band. The
noise at SN less SP is referred to the input, weighted by the window's boxcar response
sinc²(πfT_int), whose noise bandwidth is 1/(2T_int), and integrated from 100 Hz, about the
bin width of a 2^14-point record at 2 MS/s, so flicker noise above that frequency counts.
The deck uses the sparse solver, because KLU does not support .noise. In single-bench runs
(schematic) the estimate is 221 µV rms at tt, 197 µV at ss_cold and 256 µV at ff_hot, for
windows of 0.55, 0.86 and 0.36 ns; the thermal part alone is 138 to 195 µV. Holding the
state of the window's middle instead of its end moved the figure at tt by 1 %, and a window
that ends where the latch PMOS begin to conduct gave 7 % less, so the chosen window errs
high. It is not a transient noise simulation.

Comparator latch nodes and their threshold
------------------------------------------

comp_check now ramps the differential input from -300 to +300 µV over 40 decisions and
prints the nominal threshold. In single-bench runs with 28 fF on both outputs it read
0.15 µV at tt, ss_cold and ff_hot, zero within the ramp's 15.4 µV step, and 28 fF on OUTP
with none on OUTN left it unchanged, because two inverters stand between the latch and the
outputs. The latch nodes themselves are sensitive: 1 fF added to XN alone moved the
threshold to 463 µV at tt, about 0.3 LSB, so their wiring must match in the layout. The
deck now loads each output with 5 fF, the logic's one buffer input and its wire, and read
0.15 µV at tt in a single-bench run with that load.

Top-plate tie of standard threshold
-----------------------------------

The first tie of the top plate to VCMB in power-down was one standard-threshold nfet with
PD on its gate. With its source near 0.9 V its gate drive was only about 0.72 V at ss_cold
after body effect, and a plate starting from ground reached only 0.833 V after 3 µs
(a deck of the boot cell alone, schematic, not a signoff bench). The tie is now an lvt
transmission gate (0.42/0.5 µm nfet on PD, 0.42/0.35 µm pfet on PD's inverse), which
brought a 5 pF plate from 0 V to within 1 mV of VCMB in 1.15 µs at ss_cold, 1.28 µs at tt
and 0.29 µs at ff_hot, and leaks 2 to 4 pA from the top plate when off.

Array state at the start of a deck
----------------------------------

The whole-converter decks start from the operating point with CLK low, where the sampling
switches are off and the logic has not yet been cleared, so the array's plates float at
leakage levels. In a single-bench run of convert at tt on commit 0296ac3 (schematic,
before the top-plate tie) the top plates started at 0.06 V, the first sampling pulled VCMB
to 1.04 V, and VCMB stood 126.6, 60.9 and 28.0 mV from VCM at the first three sampling
edges. With the top plates alone set to 0.9 V at the operating point, VCMB still fell to
0.81 V within 5 ns, because the bottom plates floated at 0.647 V until the first CLK edge
cleared the logic and joined them to VCMB; VCMB stood 70.4 mV below VCM at the first
sampling edge. The decks now set every plate of the array to 0.9 V at the operating point,
the state that a long power-down leaves with the logic cleared and the top plates tied to
VCMB, and the same run then kept VCMB within 7.1 mV of VCM at every sampling edge. convert
and wake print this distance (vcmb_error_mv), and wake prints the P plate's distance from
VCMB as power-down ends (plate_pd_mv), which read 297.7 mV at tt before the tie.

Gate stress of the sampling switch
----------------------------------

The first BOOT exceeded VDDA across a gate at every corner: stress_ratio 1.064 at tt,
1.082 at ss_cold and 1.055 at ff_hot (boot bench, schematic). The boosted gate was not the
cause. The rising S edge coupled through the gates of MNPS and MPP into node P while its
only pull-up, a 0.5 µm MPP, was turning off, and P reached 1.916 V with G at 0 V. The falls
of P and SBB then pushed G and Y to -0.10 V, and inverter outputs overshot the rails by 50
to 70 mV. In the converter, a first sampling phase from a top plate at ground gave 1.816 V
from G to TOP, because G boosted while TOP was still rising.

A second design slowed the edges that start the sample phase (a 0.42 µm NAND pull-down
and a 0.5 µm MPS) and left the hold edge fast. MNPS became short and small, so that little
gate charge reaches P, and MPP 1 µm. SBB falls late, so MNY holds G and Y while P falls. CB
is grounded only after G has fallen, and a 1 µm long MND1 holds CB for a few nanoseconds
so that TOP follows VIN before the boost. The boot bench now starts a sampling phase from
a grounded top plate at its lowest and its highest input level and checks every gate
against its source, drain and body. The boosted path then stayed within VDDA (G to TOP at
most 0.994 VDDA), and stress_ratio read 1.037 at tt, 1.047 at ss_cold and 1.035 at ff_hot
(single-bench runs of commit efaff23),
set by CBG 77 mV below ground at ss_cold and GLB and GLN 65 mV past their rails at tt.

A third design loads the kicked nodes: about 20 fF of MIM on SBB, 2 × 2 µm MIM on GLN
and GLB, a 2 × 2 µm MIM from P to CB so that P follows CB in the boost, a 6 µm MNCB that
holds CB while G charges, and 0.6 µm MNS and 0.42 µm MPB1 and MNB1 for slower S and CBG
edges; MPSB, MPL1, MPL2 and MNO1 were widened to keep the gate-low flag within 0.95 ns of
the clock edge at ss_cold. stress_ratio reads 1.017 at tt, 1.025 at ss_cold and 1.018 at
ff_hot, with R_on of 89 to 105 Ω (single-bench runs of the boot bench on commit 7d211b0,
schematic); the
boosted path alone (boost_stress_ratio) reads 1.013 to 1.018, set by S and P overshooting
at their edges. The bench's switch that grounds the top plate before its first phase now
has 2 kΩ in place of 10 Ω, whose 20 V/ns fall of the plate no converter circuit makes and
which alone kicked G 36 mV below ground. A capacitor on CBG was tried and dropped, because CB then grounds late and
MPC sees 1.025 VDDA from G to CT; 10 fF from P to ground made P lag CB in the boost.

The remainder is the Miller overshoot of a CMOS output at its input's edge, which is never
zero. On one inverter alone (not a signoff bench) the overshoot followed dVin/dt · Cgd ·
R_hold for slow edges, 18.4, 9.0 and 4.3 mV at 0.5, 1 and 2 ns with a 1 µm holder, nearly
independent of load and holder width, and Cgd/(Cgd + C_load) · ΔV for fast ones, 192 to
14 mV at 20 ps for 0 to 50 fF of load; the smallest case of the grid was 3.0 mV. Inside
BOOT even PDB, whose input never moves, reached 1.8027 V at tt from its neighbours'
edges. The row boot_gate_stress, at most 1.0 VDDA with no margin, is not met after these
three designs and stays pending with its figures.

Flip-flops over the first budget
--------------------------------

The first plan held the logic to 35 flip-flops, because every transistor of the logic then
cost CPU in every whole-converter deck. The logic has 39 (token sequencer 10, decisions 19,
DOUT 10). The decision register keeps each switched bit twice, as a high and a low half that
only rise within a conversion, so that no switch gate sees one input rise while another
falls and no T or B output can glitch as its pair moves. One bit a decision would save nine
flip-flops but would decode T and B from a bit that changes on the same strobe edge as M.
The long decks now co-simulate the logic from its RTL, and only decide and power run the
gates, where the four extra flip-flops are 112 of the logic's 1,861 transistors (synthesis
of commit d6b291e). The logic keeps 39.

Register state at power-up
--------------------------

With PD low from the operating point, the gates converter of decide starts with its
flip-flops in arbitrary states until CLK clears them at 1 ns. In the decide run recorded
with commit 301e90b (tt, schematic) VREFT read 1.195 V there through its 20 Ω source, while
about 5 mA flowed from VREFT to VREFB through the T and B switches of one plate, which the
decode of that time turned on together whenever both halves of a decision were set. Each T
or B gate is now a nor3b that also takes the opposite half (T = ~M & low & ~high on the P
side, the halves swapped on the N side), so a pair with both halves set leaves both
references off, and the logic bench's netlist check requires every T and B gate to be high
for its own half alone. In a single-bench run of decide at tt on commit d6b291e (schematic)
VREFT read 1.268 V at the operating point, where the deck's initial conditions hold every
plate at 0.9 V, and had risen to 1.2994 V before the clear at 1 ns. That run saved VREFT
for this reading only, and the deck no longer saves it. decision_time
read 82.37 ns, code_diff 0 and capture_ns 0.492 ns in that run.

Crossings of the ranges
-----------------------

``make crossings`` ran each block's shortest bench and convert at five crossings of the
supply, temperature and passive ranges (records ``crossing_<corner>.txt``, schematic).
Convert ran at DLY = 01 and 00, at the crossing's own supply and at 1.62 V. Every block row
was met at every crossing except boot_gate_stress, which read 1.018 to 1.025 VDDA, as at the
sign-off corners. Two convert cases missed a row, at ss_hot and ff_cold. The other three
crossings ran again with the wider switches below (commit 7d16801) and met every convert
row, with settle_lsb at most 0.0596 LSB and wrong_decisions 0.

At ss and 85 C with 1.62 V (ss_hot) the 256 pair's remaining step read 0.2542 LSB at
DLY = 00 against the settling rows' 0.25 LSB, and 0.0354 LSB at DLY = 01 (commit d759158).
The delay at DLY = 00 is 2.54 ns there, no shorter than at the other crossings, but the
VREFT and VREFB switches are at their weakest, hot and slow at the low supply. Of the
remaining 0.79 mV on the two bottom plates, the VREFT and VREFB nodes themselves held about
0.15 mV, so the switches set the rest. A copy of the deck with both switches of the 256
pair a quarter wider (not a signoff bench) read 0.176 LSB, and the cell now has an 80/0.15 µm
VREFT pfet and a 40/0.15 µm VREFB nfet in place of 64 and 32 µm. The crossing run on commit
17ba327 reads 0.1762 LSB at DLY = 00 and 0.026 LSB at DLY = 01 at ss_hot, and convert at
the three sign-off corners and at DLY = 00 on ff_hot kept wrong_decisions 0 and settle_lsb
at most 0.0197 LSB (a single run of ``signoff sim`` on commit 17ba327).

At ff and 0 C (ff_cold) wrong_decisions read 1 at 1.98 V and 2 at 1.62 V at DLY = 00 on
commit d759158, and after the wider switches 1 at DLY = 01 at both supplies and 2 at DLY =
00 at 1.62 V on commit 17ba327, with err_lsb at most 0.7 and settle_lsb under 0.01 LSB. The
same three inputs are involved every time, with residues of 0.26 to 0.41 LSB, and the
comparator gets them right or wrong from one run to the next. The residue stood flat for
0.6 ns before the CLKC rise, so the array had settled. A rerun of the DLY = 00 deck of
commit d759158 with the comparator's nodes saved (not a signoff bench) shows the top
plates' common mode falling 0.6 mV in the first 0.1 ns after the CLKC rise while their
difference rose 0.115 mV, so about a fifth of the comparator's common-mode kickback reached
its input as a differential step, and the latch then resolved a residue of about 0.1 LSB.
The bottom plates behind the two top plates sit on unlike switches (the VREFT pfet on one
side and the VREFB nfet on the other, in the pattern of the decisions so far), whose time
constant with a group is about 0.1 ns, as short as the kick. That would explain the
differential step, but it is not yet shown, and the miss is listed. The comparator then
resolves about 0.4 LSB at ff_cold, where the row's margin assumes 0.2 LSB.

VCMB offset under conversion load
---------------------------------

Through steady conversions VCMB stands above VCM by much more than the buffer's static
offset. convert read vcmb_error_mv 20.64 at tt and 37.74 at ss_cold in single-bench runs of
commit d6b291e, and 8.41 at ff_hot (14.07 with DLY = 00 at 1.62 V) and again 37.74 at
ss_cold in single-bench runs of commit 5be8661, which has the same circuit (schematic). With no load current vcm_loop leaves
VCMB 2.2 mV below VCM at tt, 6.9 mV below at ss_cold and 3.3 mV above at ff_hot.

The cause is a net charge that the bottom-plate switches return to VCMB every conversion. A
copy of the convert deck with a constant +0.8 FS input, ten conversions, and VCMB split into
one 0 V source for each group of loads (commit d6b291e, schematic, not a signoff bench) gave
the following over the last four conversions, in femtocoulombs a conversion drawn from VCMB.
A negative net is charge that the buffer must sink.

========================  ==========  ==========
load                      tt          ss_cold
========================  ==========  ==========
P-side switches           +964.3      +1027.2
N-side switches           −1395.0     −1681.7
array terminating units   −0.3        −0.5
BOOT top-plate ties       0.0         0.0
net, sampling phase       −296.5      −680.2
net, conversion steps     −134.3      +25.7
net                       −430.8      −654.5
average current           −0.86 µA    −1.31 µA
========================  ==========  ==========

To first order the two sides cancel, because each pair moves one plate to VREFT and the
other to VREFB and both return to VCMB together. The net flows mostly in the first 30 ns of
the sampling phase, when the plates that held VREFT give back more charge than those that
held VREFB draw. The linear charge of the array cancels there, so the net is the switches'
own charge. It was not split by device. Injection at the reference switches' turn-off and
the nonlinear junctions of the bottom-plate nodes are the likely sources.

The buffer is a single-stage OTA, so its closed-loop output resistance is about 1/gm of the
input pair whatever its gain. A DC sweep of a current into VCMB in a copy of the vcm_loop
deck (commit d6b291e, schematic) gave 23.7 kΩ at tt, 22.2 kΩ at ss_cold and 27.1 kΩ at
ff_hot, and VCMB rose by 24 mV at tt and 22 mV at ss_cold for 1 µA sunk. The 4 µA tail is
far from its limit at these currents. The sweep predicts 18.6 mV at tt for 0.86 µA, against
a mean of 19.2 mV in the probe deck. At ss_cold it predicts about 23 mV against 30.5 mV, and
the difference was not attributed. The loop's 0.2 MHz unity-gain frequency gives VCMB a time
constant of about 0.8 µs, so the offset builds over five or six conversions.

A VCMB offset does not move codes. The step of each pair is VREFT − VREFB on the
differential top-plate voltage whatever VCMB is, and the sampled charge holds VIN − VCMB on
both sides. It lowers the comparator's common mode by about the offset as the pairs leave
VCMB, 34 mV at the end of the ss_cold conversions of the probe deck. comp_check and
comp_noise, run with the input common mode at 0.86 and 0.82 V in place of 0.9 V (copies of
the decks, schematic, commit d6b291e), gave these figures.

==========  ====================  ====================  ====================
corner      t_resolve_ns          noise_uv              threshold_uv
            0.90 / 0.86 / 0.82 V  0.90 / 0.86 / 0.82 V  0.90 / 0.86 / 0.82 V
==========  ====================  ====================  ====================
tt          1.18 / 1.32 / 1.51    221 / 220 / 218       0.15 at each
ss_cold     1.79 / 2.08 / 2.53    197 / 196 / 194       0.15 at each
ff_hot      0.83 / 0.89 / 0.97    256 / 254 / 252       0.15 at each
==========  ====================  ====================  ====================

The reset time did not change. Because the common mode falls as the pairs leave VCMB, the
early and late decisions of a conversion see different common modes, so a threshold that
follows the common mode would move codes. With mismatch (four seeds at ss_cold, a ramp of
±6 mV in 0.1 mV steps in a copy of comp_check, commit d6b291e) the thresholds of −5.5, +1.1,
−1.0 and −4.1 mV moved by one step or none between 0.9 and 0.82 V, at most about 0.1 mV or
0.07 LSB. At 38 mV the later decisions at ss_cold take about 0.3 ns longer each, which adds
an estimated 3 ns at most to the tenth decision against the 35 ns between the 165 ns design
target and the 200 ns limit.

The offset is therefore held by a row of its own, vcm_buffer_offset, at most 50 mV of
convert.vcmb_error_mv at every corner, which keeps the comparator's common mode inside the
80 mV that was checked. Halving the offset would take twice the tail current, 7 µW more at
tt, which brings VCMBUF and BIAS close to their 20 µW budget. A few millivolts would need an
output resistance of a few kilohms, which a single stage reaches only with tens of
microamperes, or a second gain stage and its own compensation against the 20 pF load.

Sweep records that misread a missed row
---------------------------------------

The first crossing targets wrote "did not finish" to a record whenever the sign-off command
exited non-zero, and it exits with 1 when a row is missed, so a finished run of boot at
ff_cold was recorded as unfinished. That run was stopped and its records removed. Each
target now appends the command's exit status itself. make also deleted each crossing's
co-simulated view as an intermediate file after its first use, and the views are now kept.


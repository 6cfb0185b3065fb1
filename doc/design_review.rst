Design review
=============

The plan was reviewed three times before and during design work, each time by reviewers
who had only the specification and the plan and worked concrete cases at the worst corner.
The first cut of the whole converter was then read as a fourth review, from its netlists,
waveforms and simulation cost, which gave R20 to R31. The plan was corrected wherever they
showed a fault, and no limit of the specification was eased. Each finding is kept here with the test or run of this repository that covers it.
A finding whose test comes with a part that is not built yet says so and stands in
``signoff/pending`` under that part.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At tt with +0.3 V in, a first decision of 1 moved P to VREFT and N to VREFB, the top
       plates moved apart and every code read 1023 (0 for negative inputs).
     - blocks every row
     - A 1 (TOPP above TOPN) sends P to VREFB and N to VREFT.
     - The logic bench checks that a first decision of 1 selects VREFB on SWP[8] against a
       reference whose residue comes from the charge equation (row logic_bench, planted
       fault logic_dac_direction). Row function_tt, and the planted fault that swaps the
       comparator outputs into the logic must fail it.
   * - R2
     - At ff_hot the window after the logic latency held 5.5 time constants of the 256
       step; at ss_cold the cap-high unit and the VCMB gates of the unswitched groups were
       left out of the settling loop.
     - blocks function and INL
     - The window is t_d plus the comparator reset less the latency, and must hold 7 time
       constants of the whole loop at every corner and crossing.
     - Rows settling and settling_mismatch (convert's settle_lsb at every corner and
       seed); decide's quarter-LSB MSB input at every corner. ``make crossings`` on commits
       d759158 and 61db726 ran convert at five crossings: settle_lsb at most 0.0354 LSB at
       DLY = 01, and 0.2542 LSB at ss, 85 C and 1.62 V with DLY = 00, which missed the
       settling rows. The 256 pair's switches were widened by a quarter, and the rerun at
       that crossing on commit 17ba327 reads 0.1762 LSB (design notes, Crossings of the
       ranges).
   * - R3
     - At ss_cold with DLY = 11 the tenth strobe came after CLK rose and the forcing rule
       set the LSB in every conversion; at ff_hot with DLY = 00 the MSB settled 2.7 time
       constants; the forced code was loaded on the edge that cleared the register.
     - erodes a margin
     - DLY spans 0.75 to 1.5 times the default; a decision with RDY high is taken as it
       stands and only a pending one is forced; the register clears on a delayed copy of
       CLK, so DOUT captures first.
     - The logic bench's forced-finish cases with RDY high and low; rows function_dly00 and
       settling_fast_delay. ``make decide-dly11`` on commit 61db726: t10_ns 173.18 ns at
       ss_cold with DLY = 11 against 200 ns, code_diff 0, capture_ns 0.741 ns.
   * - R4
     - The model took C_p from the array alone and missed about 65 fF of comparator and
       BOOT drain, 3.8 LSB rms against the 0.5 LSB agreement limit.
     - blocks model_agreement
     - The model takes attenuation and sampling offset from a short transistor deck.
     - Comes with the model (pending item model).
   * - R5
     - A perfect converter with 2 % C_p and inputs at nominal code centres read 0.6 LSB
       (0.98 with offset), so the function rows judged quantisation.
     - blocks the function rows
     - convert fits a minimax straight line to nine codes in equal steps, so an ideal
       quantiser of any gain and offset reads at most 0.5 LSB. A first fix searched for the
       converter's own transitions, which cost two to three times the conversions and was
       dropped.
     - tests/test_convert_processing.py: an ideal quantiser with 2 % gain error and ±3 LSB
       offset reads at most 0.5 LSB; a swapped sign, a doubled code, a 2 % MSB weight error
       and a short end show; a wrong count fails.
   * - R6
     - The ripple bench had no mismatch, an input at a code centre and random dither.
     - lets the row pass a failing design
     - Locked row over 5 seeds with one deterministic dither spanning 1 LSB.
     - Rows supply_ripple and supply_ripple_mismatch.
   * - R7
     - The plan assumed 20 to 28 s a conversion; the first converter cost three to five
       times that, and CI ran for 127 minutes.
     - blocks CI
     - No bench searches for transitions, each bench is one deck, and the long benches run
       the logic co-simulated from its RTL (R25).
     - Simulation cost, Cost of a conversion and CI on eight cores: a co-simulated
       conversion costs 17 to 27 s of CPU, and the CI run of commit fe2f372 took 29 minutes
       before the model, the array and the flow exist.
   * - R8
     - The SNDR terms added to 59.0 dB, below the stretch row; a 1.6 Vpp sine clips.
     - stretch row out of reach
     - Comparator noise at most 0.36 mV rms at ff_hot, C_p at most 2 % at cap low, the own
       range stated as a deviation.
     - Comes with the model (pending item model).
   * - R9
     - A gate-low signal taken from the boosted gate puts about 3.2 V on a 1.8 V gate.
     - minor
     - The signal comes from a node within VDDA.
     - boot bench, row boot_gate_stress (missed, pending).
   * - R10
     - Body effect spreads BOOT's R_on from 84 to 150 Ω.
     - minor
     - Replaced by a tracking-distortion target.
     - Comes with the model's on-resistance sweep (pending item model).
   * - R11
     - Clock buffers of the routed logic delay the register's strobe while STB already
       drops CLKC, so the comparator can precharge before its decision is stored. The path
       returns through the comparator, so the flow's hold check does not time it.
     - blocks every row once routed
     - CLKC is gated from the register's own clock net; convert runs on the routed netlist
       once the flow exists.
     - Comes with the flow (pending item routed_logic).
   * - R12
     - The ripple input at the 511/512 transition is settled by the first decision, so a
       disturbance of the later decisions moves one dither point of four. Points near
       multiples of 128 saturate the later decisions the same way.
     - lets the row pass a failing design
     - Ripple dithers near codes 341 and 682, whose alternating bits leave every decision
       a third of its weight, and reads the worse position.
     - Rows supply_ripple, supply_ripple_mismatch, supply_ripple_margin and
       supply_ripple_margin_mismatch. ``make ripple-sweep`` on commit 61db726 read shift_lsb
       0 at all eight phases at tt, so CI keeps phase 0; ``make ripple-gates`` read 0 with
       the logic as gates at phase 0.
   * - R13
     - The wake bench compared codes only with the last four codes of the same run, so a
       converter that never recovers from power-down and reads a constant code passes.
     - lets the row pass a failing design
     - The code converted before power-down is the settled value, checked against the
       applied input; the last four codes must lie within 2 LSB of it.
     - Rows wakeup, wakeup_settled and wakeup_input.
   * - R14
     - At ff_hot with DLY = 00 the window holds about 5.4 time constants and inputs near
       ±256 LSB read wrong codes; every row ran the default setting.
     - blocks a user setting
     - The switches are sized at DLY = 00 at the fast corner.
     - Rows settling_fast_delay and function_dly00. ``make dly00-corners`` on commit 61db726:
       settle_lsb 0.0100, 0.1286 and 0.0028 LSB at tt, ss_cold and ff_hot with
       wrong_decisions 0; the crossings at DLY = 00 in ``make crossings``, where ss_hot's
       settling missed and was mended, and ff_cold's wrong decisions, at DLY = 01 as well,
       are listed.
   * - R15
     - convert's nine inputs lie 8 to 13 LSB from the transitions of decision 2, so a 256
       step settled to 4 time constants leaves 24 codes missing while err_lsb reads 0.4.
     - lets a failing design pass
     - convert prints settle_lsb, the 256 step's remaining error at the next CLKC rise
       referred to the comparator input.
     - Rows settling, settling_mismatch, settling_fast_delay and
       settling_fast_delay_low_supply.
   * - R16
     - The minimax fit halves a single wrong code, so faults of an LSB's size pass
       depending on the converter's own gain.
     - lets a failing design pass
     - A ramp of twelve inputs half an LSB apart across mid-scale counts codes that fall or
       step by 2.
     - Row function_ramp, and the planted fault that swaps DOUT[1] and DOUT[0] must fail
       it; tests/test_convert_processing.py shows swapped low bits and a missing code.
   * - R17
     - At ff, 85 C and 1.62 V with DLY = 00 the delay shortens further and the VREFB NMOS
       loses a third of its overdrive.
     - blocks a user setting at low supply
     - The switches are sized at ff, 85 C and 1.62 V with DLY = 00.
     - Row settling_fast_delay_low_supply.
   * - R18
     - Ripple averages four codes, so a true 1.2 LSB shift can read 1.00 and pass.
     - lets a failing design pass
     - A project row holds the same figure to 0.75 LSB.
     - Rows supply_ripple_margin and supply_ripple_margin_mismatch.
   * - R19
     - The cost table's conversions and agree's parallel decks overran the 30-minute run
       bound.
     - CI fails
     - Long benches set minutes = 60; CI's time and the CPU per conversion are recorded.
     - signoff/umasar.toml; Simulation cost, CI on eight cores, which records the CI runs
       of commits 2a4cc6e (111 min) and 86c42fe (117 min) on the gates and fe2f372 (29 min)
       on the co-simulated logic.
   * - R20
     - The fix of R11 was not in the logic. CLKC was gated from the STB port, and STB drove
       29 clock pins from one 3/1.5 µm inverter with 0.4 ns edges. At tt and at ff_hot with
       1.62 V, OUTP and OUTN moved 0.43 to 0.47 ns after STB and the flip-flop data pins
       0.49 ns after it, about 0.4 ns of hold margin before any clock tree.
     - a latent race in the macro
     - STB is buffered, and the CLKC gate takes its strobe from a leaf of the register's
       clock net.
     - Row decision_capture (decide's capture_ns at every corner), now measured from the
       register clock behind the buffer. STB drives one clkbuf_8 whose output clocks the
       registers and gates CLKC; the row reads 0.49, 0.74 and 0.37 ns at tt, ss_cold and ff_hot
       in the CI run of commit 1da05bd (design notes, Decision capture gated from the STB
       port). The run on the
       routed netlist comes with the OpenROAD flow (pending item routed_logic).
   * - R21
     - boot_gate_stress failed at every corner, with 1.915 V on MPG at tt. The rising S edge
       kicks node P through the gates of MNPS and MPP while its only pull-up, the 0.5 µm MPP,
       turns off, and the falls of P and SBB then push G and Y 0.10 V below ground. In the
       converter the first sampling phase puts 1.816 V from G to TOP, because G boosts while
       TOP still rises from ground.
     - blocks release, a locked row of the project
     - A stronger pull-up or a small capacitor on P, the gate of MNPS taken from a node that
       does not kick, a keeper on Y and slower S and SBB drivers. The boot bench includes
       the first sampling phase from a top plate at ground.
     - Row boot_gate_stress, not met and pending after three recorded designs: 1.017 VDDA
       at tt, 1.025 at ss_cold and 1.018 at ff_hot in the CI run of commit 1da05bd, from
       1.064, 1.082 and 1.055. The first sampling phase from a grounded top plate is in the boot bench,
       and G to TOP stays within VDDA there. The remainder is Miller overshoot of CMOS
       outputs, which no size removes (design notes, Gate stress of the sampling switch).
   * - R22
     - The top plates float. A run started with them near ground, and a long power-down lets
       them drift there, so the first sampling pulled their charge through the bottom plates
       into VCMB, which reached 1.06 V at tt and 1.11 V at ss_cold and recovered over
       microseconds. The comparator's common mode fell to 0.69 V and the first conversion at
       ss_cold took 160.6 ns against 137.3 ns. decide hid it with a lead conversion, and
       wake with a 2 µs power-down.
     - erodes the decision-time margin
     - The top plates are tied to VCMB in power-down. decide starts from the operating point
       and counts its first conversion, and wake powers down long enough for the plates to
       reach their power-down level.
     - BOOT ties its top plate to VCMB through an lvt transmission gate while PD is high,
       and row top_plate_power_down holds the P plate within 50 mV of VCMB as wake's
       power-down ends (0 mV at tt and 5.8 mV at ss_cold in the CI run of commit 1da05bd,
       298 mV without the tie in a single-bench run). The whole-converter decks start with every plate at 0.9 V, the state a long
       power-down leaves; convert and wake print VCMB's distance from VCM at each sampling
       edge (design notes, Array state at the start of a deck). Rows decision_time (123.8 ns
       at ss_cold in the CI run of commit 1da05bd, against 139.4 ns in that of a541985) and
       wakeup. VCMB's steady offset under conversion, the switches' net charge against the
       buffer's output resistance, is held by row vcm_buffer_offset (design notes, VCMB
       offset under conversion load).
   * - R23
     - No deck ran the comparator's .noise, so its 0.36 mV target and the model's noise term
       rested on no simulation. A hand estimate from the transient gives 0.14 to 0.22 mV.
     - leaves the SNDR rows unsupported
     - A comp_noise deck runs the comparator's .noise at every corner and reports an
       estimate.
     - Row comparator_noise with the comp_noise deck at every corner, an estimate from
       .noise (221, 197 and 256 µV at tt, ss_cold and ff_hot in the CI run of commit
       1da05bd; design notes, Comparator noise estimate). The model's noise term comes with the model.
   * - R24
     - The N side's M control passed one more buffer than the P side's, so SWN_M8 fell
       0.17 ns after SWP_M8 and each step started with a differential glitch on the top
       plates.
     - erodes the settling window
     - Both sides of a pair pass the same number of stages.
     - Row settling at every corner. Both sides take M through their own buffer from the
       sequencer flip-flop, and the logic bench's netlist check requires it (design notes,
       Switch controls one buffer apart).
   * - R25
     - The logic's 1,721 transistors took about 90 % of every Newton iteration, so a
       conversion cost 54 to 70 s alone and 130 s under load, and CI took 117 of its 120
       minutes before the array, the model, agree and the flow were added. The bench driver
       that held the cost there, a libngspice step limiter, also lost signoff's hsa setting
       and spent about 100 s expanding each deck.
     - blocks CI and every later part
     - Long benches run the logic co-simulated from its RTL with Liberty delays at each
       corner, the gates view runs where the logic's own timing or current is the figure,
       and every bench is a plain deck run by signoff.
     - CI's wall time, recorded in Simulation cost, CI on eight cores. Row
       logic_views_agree. Row logic_views_delay is not met (1.34 to 1.73 against 1.2 in the
       CI run of 1da05bd) and is pending, because the view follows the Liberty and the gates the kit's cell SPICE
       (design notes). Every bench is a plain deck run by signoff.
   * - R26
     - Plain decks at a 0.2 ns step decided against residues of up to 0.87 LSB with either
       view of the logic, because the comparator's evaluation was crossed in a few steps.
     - lets wrong codes through
     - The transient's settings are chosen by measurement, and convert counts wrong
       decisions. The decks take trap with chgtol=1e-15, KLU and a 0.1 ns largest step,
       which read the codes of a relative tolerance of 1e-4 on the deck that a 0.15 ns step
       had decided wrongly in CI (Simulation cost, Transient settings).
     - Row wrong_decisions (convert's wrong_decisions, counted from 0.2 LSB) at every
       corner.
   * - R27
     - power as eight conversions on the gates in one deck took about 20 minutes, and
       decide at ss_cold with two converters in one deck up to 27, near the 30-minute run
       bound.
     - CI fails by time-out
     - power converts four samples, and the gates decks set minutes = 60 and start first.
     - power converts four samples on the gates, and the gates decks set minutes = 60 in
       signoff/umasar.toml.
   * - R28
     - decide started after a release of power-down counted the bias start-up. At ss_cold
       with half the bias current a cycle took about 26 ns and the first conversion was
       forced at the CLK edge with no tenth RDY, so decision_time got no figure from a
       correct design.
     - fails a correct design
     - decide starts with PD low from the operating point, with every plate of both arrays
       set to 0.9 V there, the state that a long power-down with the top-plate tie leaves.
       The release of PD is left to wake.
     - Row decision_time (123.8 ns at ss_cold in the CI run of commit 1da05bd). decide starts
       with PD low from the operating point and counts its first conversion.
   * - R29
     - A nominal comparator still has a systematic threshold from unequal output loads, and
       a single extra cell input on one output gives several LSB, so counting wrong
       decisions against the bare sign from 0.1 LSB could fail a correct design.
     - fails a correct design
     - wrong_decisions counts residues of at least 0.2 LSB, and both comparator outputs
       carry equal loads.
     - Row wrong_decisions counts from 0.2 LSB. OUTP drives one buffer of the logic and
       OUTN a mirrored dummy (design notes, Comparator outputs under unequal loads), and
       row comparator_threshold holds comp_check's nominal threshold within 0.2 LSB at every
       corner.
   * - R30
     - On the routed netlist the clock tree adds about 0.3 ns at ff_hot and 0.8 ns at
       ss_cold to STB-to-CLKC, so the Liberty-delay view differs by a factor of 2 to 3 and
       delay_ratio fails a correct design. The same tree lengthens each cycle by twice its
       delay, about 16 ns of t10 at ss_cold, which no deck measured.
     - fails a correct design and leaves a margin unmeasured
     - On the routed netlist decide holds code_diff, capture_ns and t10_ns at ss_cold and
       ff_hot, and not delay_ratio.
     - Comes with the OpenROAD flow (pending item routed_logic).
   * - R31
     - The locked goal named a bench figure, power.p_logic_uw, which signoff never records,
       because a run's figures are those of its spec rows.
     - a check errors on a correct design
     - Logic power is reported through an unbounded stretch row, logic_power.
     - Row logic_power, a stretch row that reports power.p_logic_uw.
   * - R32
     - 200 Ω references without pin capacitors left 3.55 LSB unsettled at ff_hot, DLY = 00,
       and DOUT latched on DONE's rise gave the previous code.
     - wrong codes in use
     - Pins and Results state both.
     - convert and decide runs of d3d4315.

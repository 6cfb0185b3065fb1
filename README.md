UMASAR
======

UMASAR is a 10-bit, 2 MS/s asynchronous SAR ADC hard macro on SKY130 (sky130A, 1.8 V
devices). It samples a 1.6 Vpp differential input on the top plates of two binary MIM
arrays and switches their bottom plates from the buffered common mode to VREFT or VREFB,
one capacitor pair a decision (VCM-based, merged-capacitor switching). A StrongARM
comparator with a NAND ready detector and a current-starved delay cell clock the ten
decisions without an internal fast clock, and synthesised logic on the kit's standard
cells sequences them.

This is a first cut. Every analog block exists as transistors and runs in the whole converter
on schematic netlists with estimated wire loads. The long whole-converter benches run the
logic co-simulated from its RTL in Icarus, with the delays and edges of the kit's Liberty at
each corner, and the decide and power benches run its synthesised gates on the kit's cell
SPICE. The array is not drawn yet, the logic is not placed or routed, and the Python model
is not written. Each row that is not met or not
built yet is listed in `signoff/pending` with its figure or its reason.

Block diagram
-------------

```
VINP ── umasar_boot ──┬── TOPP ──┐                      ┌──── umasar_sar (VDDD) ─────┐
                      │ umasar_cdac├── umasar_comp ─ OUTP/OUTN ┤ sequencer, SAR register   ├── DOUT[9:0]
VINN ── umasar_boot ──┼── TOPN ──┘        │              │ CLKC gate, DOUT register  ├── DONE
                      │                   └─ RDY ─ umasar_delay ─ STB ─┘                │
VREFT, VREFB ─────────┴── umasar_swtri x18 ◄──────── SWP[8:0], SWN[8:0] ◄──────────────┘
VCM ── umasar_vcmbuf ── VCMB         umasar_bias ── VCMBUF, DELAY       PD, CLK, DLY[1:0]
```

Pins
----

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | power | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | power | logic supply, same rail on separate pins |
| VINP, VINN | input | 0.9 V ± 0.4 V each, 1.6 Vpp differential |
| VREFT, VCM, VREFB | input | 1.3 V, 0.9 V and 0.5 V |
| CLK | input | 2 MHz; the high half samples, the falling edge is the sampling edge |
| PD | input | high powers the analog blocks down and resets the logic |
| DLY[1:0] | input | delay setting, 0.75, 1, 1.25 and 1.5 times the default for 00 to 11; 01 by default |
| DOUT[9:0] | output | offset binary code, loaded as DONE rises, or as CLK rises after a conversion that did not finish; read it on the falling edge of CLK, never on the rising edge of DONE |
| DONE | output | high from the tenth decision until the next sampling phase; its rising edge loads DOUT, and it does not pulse after a conversion that did not finish |

DOUT changes just after the edge that loads it, so a register that latches DOUT on the
rising edge of DONE takes the previous conversion's code. On the falling edge of CLK, DOUT
holds the code of the sample taken one clock period earlier. In schematic runs of commit
d3d4315, DOUT crossed mid-supply 0.58 to 0.67 ns after DONE did with the logic as gates (decide at tt),
and 0.17 to 0.41 ns after it with the logic co-simulated from its RTL (convert at tt and
ss_cold with DLY = 01, and at ff_hot with DLY = 01 and 00). In those runs DOUT had been
steady for at least 353 ns at each falling CLK edge and stayed so for at least 53 ns more,
until the next conversion's DONE rose. The logic bench checks the forced code on
DOUT just after CLK rises, and DONE against its own count of decisions.

Results
-------

The converter figures hold with the drive of the whole-converter testbenches. VREFT and
VREFB each come from a source behind 20 Ω with 1 pF at the pin, VCM from one behind 1 kΩ
with 1 pF, and each input from one behind 500 Ω with 1 pF. CLK is driven through 50 Ω with
1 ns edges, the supplies through 1 Ω, and each DOUT bit and DONE carry 20 fF. The array's
steps settle through the reference drive, so a weaker one can fail. With VREFT and VREFB
each behind 200 Ω and no capacitor at the pins, convert at ff_hot with DLY = 00 read a
settling figure of 3.55 LSB against the 0.25 LSB of row settling_fast_delay, where the
testbench drive reads 0.0018 LSB (schematic, commit d3d4315, the two resistors changed in a
copy of the testbench). A decision whose residue lies within that distance of its
threshold can then go the wrong way.

The tables below are written by `doc/results_table.py` from the report and the bench logs
of CI's last whole run on a clean clone. Every transistor figure comes from schematic
netlists with estimated wire loads, and the rows that are not met or not built yet are
listed with their reasons in `signoff/pending`. The clean clone of that run had no copy of
the locked limits beside it, so its lock check reads not applicable; the project's copy of
the limits was taken from the lock unchanged. Every row is judged at tt, ss_cold and ff_hot
and, where it says so, over five mismatch samples at tt; a row that lists one corner is
judged there alone.

<!-- results: written by doc/results_table.py from a sign-off run; do not edit by hand -->

Verdict: `SIGNOFF OPEN` (CI run of commit 0aa7b7e on a clean clone with .ci/run and an empty HOME, 58 min; figures from the schematic).

| check | item | status | as signoff printed it | pending reason |
|---|---|---|---|---|
| lock |  | n/a | there is no ../shared/lock, so nothing was compared |  |
| logic |  | n/a | no Liberty is given, and [[spec]] rows judge the model: UMASAR is a converter macro, not a cell library: its specification rows judge it, through transistor benches and the converter model |  |
| liberty |  | n/a | no Liberty is given, and [[spec]] rows judge the model: UMASAR is a converter macro, not a cell library: its specification rows judge it, through transistor benches and the converter model |  |
| arcs |  | n/a | no Liberty is given, and [[spec]] rows judge the model: UMASAR is a converter macro, not a cell library: its specification rows judge it, through transistor benches and the converter model |  |
| reference |  | n/a | no Liberty is given, and [[spec]] rows judge the model: UMASAR is a converter macro, not a cell library: its specification rows judge it, through transistor benches and the converter model |  |
| spec | function_tt | pass | 0.4 LSB (at most 1) at tt |  |
| spec | function | pass | 0.428571 LSB (at most 1) at ss_cold; 3 values from 0.4 to 0.42857 |  |
| spec | function_mismatch | pass | 0.5 LSB (at most 1) at tt sample 5; 5 values from 0.33333 to 0.5 |  |
| spec | decision_time | pass | 123.88 ns (at most 200) at ss_cold; 3 values from 58.46 to 123.88 |  |
| spec | sndr | fail | there is no [[bench]] named model yet | comes with the model; the FFT of the model's 2^14-point record is not built yet |
| spec | inl | fail | there is no [[bench]] named model yet | comes with the model; the code-density record of 30 seeds is not built yet |
| spec | supply_ripple | pass | 0 LSB (at most 1) at tt; 3 values from 0 to 0 |  |
| spec | supply_ripple_mismatch | pass | 0.25 LSB (at most 1) at tt sample 1; 5 values from 0 to 0.25 |  |
| spec | power | pass | 55.076 uW (at most 160) at tt |  |
| spec | powerdown_current | pass | 1.15766 uA (at most 2) at ff_hot; 3 values from 0.018363 to 1.1577 |  |
| spec | wakeup | pass | 0.5 us (at most 5) at tt; 3 values from 0.5 to 0.5 |  |
| spec | model_agreement | fail | there is no [[bench]] named agree yet | comes with the model; the agree bench needs the model's codes |
| spec | vcm_buffer_stability | pass | 91.0383 deg (at least 60) at tt; 3 values from 91.038 to 91.063 |  |
| spec | bias_startup | pass | 0.239256 us (at most 1) at ss_cold; 3 values from 0.15501 to 0.23926 |  |
| spec | logic_bench | pass | 0 (at most 0) at tt |  |
| spec | logic_reset | pass | 0 (at most 0) at tt |  |
| spec | flow_routing | fail | there is no [[bench]] named flow yet | comes with the OpenROAD flow; the logic is synthesised but not placed or routed yet |
| spec | flow_setup | fail | there is no [[bench]] named flow yet | comes with the OpenROAD flow; no routed netlist to time yet |
| spec | flow_hold | fail | there is no [[bench]] named flow yet | comes with the OpenROAD flow; no routed netlist to time yet |
| spec | settling | pass | 0.0121 LSB (at most 0.25) at ss_cold; 3 values from 0.0006 to 0.0121 |  |
| spec | settling_mismatch | pass | 0.0032 LSB (at most 0.25) at tt sample 3; 5 values from 0.001 to 0.0032 |  |
| spec | settling_fast_delay | pass | 0.0018 LSB (at most 0.25) at ff_hot dly0=0 |  |
| spec | settling_fast_delay_low_supply | pass | 0.0197 LSB (at most 0.25) at ff_hot dly0=0 vdd=1.62 vddd=1.62 |  |
| spec | function_dly00 | pass | 0.4 LSB (at most 1) at ff_hot dly0=0 |  |
| spec | wrong_decisions | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |  |
| spec | logic_views_agree | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |  |
| spec | logic_views_delay | fail | 1.7937 (at most 1.2) at ss_cold; 3 values from 1.3428 to 1.7937, 3 outside | comes with the OpenROAD flow's routed netlist: decide's delay_ratio reads 1.34 to 1.79 at tt, ss_cold and ff_hot against 1.2 (schematic, CI run of 802ee61); the co-simulated view takes its delays from the Liberty, characterised with the cells' layout parasitics, and the gates run the kit's cell SPICE without them, so which view is late is decided only by a gates view with the routed netlist's extracted parasitics (design notes, Co-simulated delays against the kit's cell netlists); one attempt recorded |
| spec | decision_capture | pass | 0.3649 ns (at least 0.1) at ff_hot; 3 values from 0.3649 to 0.7401 |  |
| spec | function_ramp | pass | 0 (at most 0) at tt |  |
| spec | supply_ripple_margin | pass | 0 LSB (at most 0.75) at tt; 3 values from 0 to 0 |  |
| spec | supply_ripple_margin_mismatch | pass | 0.25 LSB (at most 0.75) at tt sample 1; 5 values from 0 to 0.25 |  |
| spec | comparator_noise | pass | 255.739 uV (at most 500) at ff_hot; 3 values from 197.22 to 255.74 |  |
| spec | comparator_threshold | pass | 0.153846 uV (at least -312, at most 312) at tt; 3 values from 0.15385 to 0.15385 |  |
| spec | boot_gate_stress | fail | 1.02513 (at most 1) at ss_cold; 3 values from 1.0172 to 1.0251, 3 outside | largest BOOT gate-to-terminal voltage is 1.017 VDDA at tt, 1.025 at ss_cold and 1.018 at ff_hot (boot bench, schematic) against 1.0, and 1.018 to 1.025 at the five crossings of make crossings (commits d759158 to 7d16801), after three recorded designs (1.064/1.082/1.055, 1.037/1.047/1.035, 1.017/1.025/1.018; design notes, Gate stress of the sampling switch): the boosted path stays within 1.018 VDDA, and the remainder is the Miller overshoot of CMOS outputs at their input edges, which is never zero, so the row is out of reach as written |
| spec | vcm_buffer_offset | pass | 38.55 mV (at most 50) at ss_cold; 3 values from 8.48 to 38.55 |  |
| spec | top_plate_power_down | pass | 5.78 mV (at most 50) at ss_cold; 3 values from 0 to 5.78 |  |
| spec | wakeup_settled | pass | 0 LSB (at most 2) at tt; 3 values from 0 to 0 |  |
| spec | wakeup_input | pass | 2.4 LSB (at most 20) at tt; 3 values from 1.4 to 2.4 |  |
| rebuilt |  | n/a | no [[rebuilt]] view is listed |  |
| goals |  | n/a | no [[goal]] has a bound |  |
| faults | logic_dac_direction | pass | caught by spec:logic_bench: 1394564 (at most 0) at tt |  |
| faults | coarse_transient_step | pass | caught by spec:wrong_decisions: 7 (at most 0) at ss_cold; 3 values from 0 to 7, 1 outside |  |
| faults | comp_outputs_swapped | pass | caught by spec:function_tt: 1023 LSB (at most 1) at tt |  |
| faults | dout_low_bits_swapped | pass | caught by spec:function_ramp: 4 (at most 0) at tt |  |

Each row's figure at each corner or sample, as its bench printed it in the same run (schematic):

| row | limit | run | figure |
|---|---|---|---|
| function_tt | max 1.0 | tt | 0.4 |
| function | max 1.0 | tt | 0.4 |
| function | max 1.0 | ss_cold | 0.428571 |
| function | max 1.0 | ff_hot | 0.4 |
| function_mismatch | max 1.0 | tt_sample_1 | 0.428571 |
| function_mismatch | max 1.0 | tt_sample_2 | 0.428571 |
| function_mismatch | max 1.0 | tt_sample_3 | 0.428571 |
| function_mismatch | max 1.0 | tt_sample_4 | 0.333333 |
| function_mismatch | max 1.0 | tt_sample_5 | 0.5 |
| decision_time | max 200 | tt | 82.48 |
| decision_time | max 200 | ss_cold | 123.88 |
| decision_time | max 200 | ff_hot | 58.46 |
| sndr | min 57 | | no run of its bench (model) |
| sndr_stretch | min 59 (stretch) | | no run of its bench (model) |
| inl | max 1.0 | | no run of its bench (model) |
| supply_ripple | max 1.0 | tt | 0.000 |
| supply_ripple | max 1.0 | ss_cold | 0.000 |
| supply_ripple | max 1.0 | ff_hot | 0.000 |
| supply_ripple_mismatch | max 1.0 | tt_sample_1 | 0.250 |
| supply_ripple_mismatch | max 1.0 | tt_sample_2 | 0.250 |
| supply_ripple_mismatch | max 1.0 | tt_sample_3 | 0.000 |
| supply_ripple_mismatch | max 1.0 | tt_sample_4 | 0.250 |
| supply_ripple_mismatch | max 1.0 | tt_sample_5 | 0.250 |
| power | max 160 | tt | 55.076 |
| powerdown_current | max 2.0 | tt | 0.0242251 |
| powerdown_current | max 2.0 | ss_cold | 0.0183626 |
| powerdown_current | max 2.0 | ff_hot | 1.15766 |
| wakeup | max 5.0 | tt | 0.500 |
| wakeup | max 5.0 | ss_cold | 0.500 |
| wakeup | max 5.0 | ff_hot | 0.500 |
| wakeup_stretch | max 2.0 (stretch) | tt | 0.500 |
| wakeup_stretch | max 2.0 (stretch) | ss_cold | 0.500 |
| wakeup_stretch | max 2.0 (stretch) | ff_hot | 0.500 |
| model_agreement | max 0.5 | | no run of its bench (agree) |
| vcm_buffer_stability | min 60 | tt | 91.0383 |
| vcm_buffer_stability | min 60 | ss_cold | 91.0617 |
| vcm_buffer_stability | min 60 | ff_hot | 91.0631 |
| bias_startup | max 1.0 | tt | 0.191563 |
| bias_startup | max 1.0 | ss_cold | 0.239256 |
| bias_startup | max 1.0 | ff_hot | 0.155015 |
| logic_bench | max 0 | tt | 0 |
| logic_reset | max 0 | tt | 0 |
| flow_routing | max 0 | | no run of its bench (flow) |
| flow_setup | min 0 | | no run of its bench (flow) |
| flow_hold | min 0 | | no run of its bench (flow) |
| logic_power |  (stretch) | tt | 50.5577 |
| settling | max 0.25 | tt | 0.0011 |
| settling | max 0.25 | ss_cold | 0.0121 |
| settling | max 0.25 | ff_hot | 0.0006 |
| settling_mismatch | max 0.25 | tt_sample_1 | 0.0011 |
| settling_mismatch | max 0.25 | tt_sample_2 | 0.0014 |
| settling_mismatch | max 0.25 | tt_sample_3 | 0.0032 |
| settling_mismatch | max 0.25 | tt_sample_4 | 0.0012 |
| settling_mismatch | max 0.25 | tt_sample_5 | 0.0010 |
| settling_fast_delay | max 0.25 | ff_hot_dly0_0 | 0.0018 |
| settling_fast_delay_low_supply | max 0.25 | ff_hot_dly0_0_vdd_1.62_vddd_1.62 | 0.0197 |
| function_dly00 | max 1.0 | ff_hot_dly0_0 | 0.4 |
| wrong_decisions | max 0 | tt | 0 |
| wrong_decisions | max 0 | ss_cold | 0 |
| wrong_decisions | max 0 | ff_hot | 0 |
| logic_views_agree | max 0 | tt | 0 |
| logic_views_agree | max 0 | ss_cold | 0 |
| logic_views_agree | max 0 | ff_hot | 0 |
| logic_views_delay | max 1.2 | tt | 1.4444 |
| logic_views_delay | max 1.2 | ss_cold | 1.7937 |
| logic_views_delay | max 1.2 | ff_hot | 1.3428 |
| decision_capture | min 0.1 | tt | 0.4921 |
| decision_capture | min 0.1 | ss_cold | 0.7401 |
| decision_capture | min 0.1 | ff_hot | 0.3649 |
| function_ramp | max 0 | tt | 0 |
| supply_ripple_margin | max 0.75 | tt | 0.000 |
| supply_ripple_margin | max 0.75 | ss_cold | 0.000 |
| supply_ripple_margin | max 0.75 | ff_hot | 0.000 |
| supply_ripple_margin_mismatch | max 0.75 | tt_sample_1 | 0.250 |
| supply_ripple_margin_mismatch | max 0.75 | tt_sample_2 | 0.250 |
| supply_ripple_margin_mismatch | max 0.75 | tt_sample_3 | 0.000 |
| supply_ripple_margin_mismatch | max 0.75 | tt_sample_4 | 0.250 |
| supply_ripple_margin_mismatch | max 0.75 | tt_sample_5 | 0.250 |
| comparator_noise | max 500 | tt | 221.168 |
| comparator_noise | max 500 | ss_cold | 197.223 |
| comparator_noise | max 500 | ff_hot | 255.739 |
| comparator_threshold | min -312 max 312 | tt | 0.153846 |
| comparator_threshold | min -312 max 312 | ss_cold | 0.153846 |
| comparator_threshold | min -312 max 312 | ff_hot | 0.153846 |
| boot_gate_stress | max 1.0 | tt | 1.01716 |
| boot_gate_stress | max 1.0 | ss_cold | 1.02513 |
| boot_gate_stress | max 1.0 | ff_hot | 1.01772 |
| vcm_buffer_offset | max 50 | tt | 20.96 |
| vcm_buffer_offset | max 50 | ss_cold | 38.55 |
| vcm_buffer_offset | max 50 | ff_hot | 8.48 |
| top_plate_power_down | max 50 | tt | 0.00 |
| top_plate_power_down | max 50 | ss_cold | 5.78 |
| top_plate_power_down | max 50 | ff_hot | 0.00 |
| wakeup_settled | max 2 | tt | 0 |
| wakeup_settled | max 2 | ss_cold | 0 |
| wakeup_settled | max 2 | ff_hot | 0 |
| wakeup_input | max 20 | tt | 2.4 |
| wakeup_input | max 20 | ss_cold | 1.4 |
| wakeup_input | max 20 | ff_hot | 2.4 |

<!-- end of results -->

Set-up and use
--------------

The project needs ngspice 45 with its XSPICE code models and Icarus shim (`ivlng`), xschem,
Yosys, OpenSTA (`sta`), Verilator, Icarus Verilog, Python 3 with pytest, the sky130A kit under
`PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the
specification's limits. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

On a fresh machine two commands do all the set-up. The first builds the netlists and the
logic and runs the converter's main job, the convert bench at tt, and prints its codes:

    make convert

The second builds everything, runs the pytest tests and then `signoff run` on every
configuration in `signoff/`:

    make test

`.ci/run` installs the packages that these use and calls `make test`.

Sweeps outside CI
-----------------

The longer sweeps are make targets. Each appends the figures and rows that it printed, the
commit it ran on and the sign-off command's exit status to a record in `doc/records/`.

| target | what runs | record |
|---|---|---|
| `make -j3 crossings` | each block's shortest bench and convert at DLY = 01 and 00 at the crossings of `sweeps/crossings.toml` (ss at 85 C and 1.62 V, ff at 0 C and 1.98 V, ff at 85 C and 1.62 V, ss with res and cap low, ff with res and cap high) | `crossing_<corner>.txt` |
| `make -j3 dly00-corners` | convert at DLY = 00 at tt, ss_cold and ff_hot, each at its own supply | `dly00_<corner>.txt` |
| `make decide-dly11` | decide at ss_cold with DLY = 11 | `decide_dly11_ss_cold.txt` |
| `make ripple-sweep` | the ripple bench at tt at eight phases of the ripple, 12.5 ns apart | `ripple_phase_tt.txt` |
| `make ripple-gates` | the ripple at tt with the logic as gates (`sweeps/gates.toml`) | `ripple_gates_tt.txt` |

Layout of the repository
------------------------

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, edited by hand; the array netlist and its generator |
| `umasar.spice` | the hand-written top level |
| `rtl/` | the SAR logic in SystemVerilog, its synthesis script, the netlister onto the kit's cell SPICE and the OpenSTA script that writes the co-simulated view of each corner |
| `benches/` | transistor benches as ngspice decks, the post scripts that process their records, and the logic bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | configurations of the sweeps outside CI, which include the sign-off configuration |
| `tests/` | pytest tests of the bench processing, the logic benches and the planted faults |
| `doc/` | design notes, the design review table and the performance record |

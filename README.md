<!-- ---------------------------------------------------------------------
     README.md  guess-race arbiter PUF on SKY130
     --------------------------------------------------------------------- -->

# guess-race

guess-race is an arbiter physical unclonable function for SKY130, a hard
identity block for processor dies. A rising LAUNCH edge enters two
nominally equal delay paths, sixteen switch-box stages pass or swap them
under a 16-bit challenge, and a NAND latch decides which edge came first.
RESP is 1 when the top path wins. Every block of the race runs on a 1.4 V
rail (VREG) made by an on-chip regulator from the 1.8 V rail. The
challenge and LAUNCH arrive at VDDA levels and are re-driven on VREG,
but the challenge lines run beside the path nodes, so the processor's
noise on VDDA reaches the race through them as well as through the
regulator, and on the drawn array mostly through them. Both paths switch
on every edge, so what arrives is common to both paths to first order.

```
 VDDA 1.8 V ──┬──────────────────────────────────────────────────────────┐
 VREF, IBIAS ─┤ gr_ldo ── VREG 1.4 V ──┬─────────────┬─────────────┐       │
 LAUNCH ──────┼─> gr_launch ─ t/b ─> gr_stage x16 ─ t/b ─> gr_arbiter ─ q/q_b ─> gr_rspup ─> RESP, RESP_B
 C[15:0] ─────┼────────────────────────^ one bit a stage                        (VDDA levels)
              └── gr_core = gr_launch + 16 gr_stage + gr_arbiter
```

## 1. Results

gr_core (gr_launch, sixteen gr_stage and gr_arbiter) is drawn, and the
benches that hold it simulate its capacitance-only extraction. gr_ldo and
gr_rspup are schematics with estimated wire loads. hd and path_mismatch
run on the committed schematics, as the specification sets. Every figure
below comes from the eight-core CI run of the configurations in signoff/
on a clean clone (commit "Block configurations beside the whole IP's
run only with cores to spare; the CPU budget missed on this machine
stands in the pending list"), with the fixed seeds that signoff sets,
unless its row names another run, and `make results` prints each of
them with its corner. Every row that the earlier clean-clone runs also
measured gave the same figure. signoff's table labels the extracted rows "on the
schematic", because their benches also hold the undrawn regulator, level
shifters and kit standard cells. A figure marked "not met" is listed in
signoff/pending.

| Row | Limit | Figure | Netlist |
|---|---|---|---|
| function_tt | 0 errors | 0 errors, 2 samples | extracted core |
| function_corners | 0 errors | 0 at tt, ss_cold and ff_hot, 2 samples each | extracted core |
| flip_rate | 6% or less (mean) | 0% tt, 4.30% ss_cold, 2.73% ff_hot, 8 samples of 32 responses | extracted core |
| added_flip | 2% or less | 0% tt, 0.39% ss_cold (one response of 256, within the numerical band), 0% ff_hot | extracted core |
| added_flip_stretch | 1% or less | same figure | extracted core |
| added_flip_expected (own row) | 0.5% or less (mean) | 0.026% tt, 0.050% ss_cold, 0.013% ff_hot, an upper estimate from the shift of every race | extracted core |
| sigma (path difference) | no limit | 54.3 ps tt (64 samples), 77.6 ps ss_cold, 29.0 ps ff_hot (32) | schematic |
| skew, all-zero and all-one | 0.25 sigma | 1.256 ps tt, 1.849 ps ss_cold, 0.809 ps ff_hot (0.023 to 0.028 sigma) | extracted core |
| skew, odd stages (own goal) | 0.25 sigma | 0.043, 0.067, 0.027 ps (under 0.001 sigma) | extracted core |
| skew, even stages (own goal) | 0.25 sigma | 0.085, 0.123, 0.053 ps (under 0.002 sigma) | extracted core |
| arbiter_resolve | 3 ns or less | 0.55 ns tt, 0.77 ns ss_cold, 0.41 ns ff_hot | extracted arbiter |
| arbiter_regeneration (own row) | 0.7 ns a decade | 0.20 tt, 0.35 ss_cold, 0.13 ff_hot | extracted arbiter |
| arbiter_exclusive (own row) | 0 | 0 at every corner | extracted arbiter |
| arbiter_offset (own row) | 4 ps sigma | 1.41 ps tt, 1.84 ps ss_cold, 1.23 ps ff_hot (16 samples) | extracted arbiter |
| arbiter_tie (gr_arbiter.toml) | 3 ns or less | 0.63 ns tt, 0.94 ns ss_cold, 0.47 ns ff_hot | extracted arbiter alone |
| core_skew (gr_core.toml) | 0.25 sigma | 0.023 tt, 0.023 ss_cold, 0.028 ff_hot | extracted array alone |
| supply_current | 180 uA or less | 59.3 uA and 58.7 uA, 2 samples | extracted core |
| ldo_stability | 45 deg or more | 70.0 tt, 61.9 ss_cold, 79.6 ff_hot | schematic |
| ldo_startup | 10 us or less | 0.81 tt, 0.91 ss_cold, 0.74 ff_hot | schematic |
| vref_range_low and _high (stretch) | 0.988 V and 1.009 V | 0.986 to 0.988 V and 1.009 to 1.018 V over the corners, VREF for which VREG stays within 2% | schematic |
| hd_inter | 42% to 58% | 55.4% and 52.9%, 6 instances a sample, 16 challenges | schematic |
| core_area | no limit | 1543.5 um2 (163.0 um by 9.47 um) | layout |
| reliability_numerics (own row) | 0.01 ps | not met: 0.30 ps tt, 0.45 ps ss_cold, 0.12 ps ff_hot | extracted core |
| model_sigma_tt | no limit | 61.9 ps, mean of 2 samples of 8 core copies | model from the extracted core |
| model_agreement (goal) | 25% | 14% against the schematic sigma of 54.3 ps | model against schematic |
| model_hd (stretch) | 48% to 52% | 48.63% to 49.07% at the three corners, 2 samples each | model from the extracted core |
| model_prediction (own row) | 0.1 sigma | not met: 0.153 to 0.189 tt, 0.154 to 0.208 ss_cold, 0.150 to 0.155 ff_hot | model from the extracted core |
| model_offset (own row) | 2.5 ps | 1.21 and 1.02 ps (signed mean -1.21, -1.02 ps over 4 arbiters) | extracted arbiter |
| logic_in_circuit (own row) | 0 errors | 0 errors in both samples, 16 captures, first launch 200 clocks after the reset synchroniser | logic in Icarus, extracted core |
| logic_bench | 0 failures | 0 over the full LFSR period of 65,535 challenges | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| logic_setup_slack | 0 ns or more | 34.11 ns, slow and fast corners, 5% derate | routed logic (stock flow) |
| logic_hold_slack | 0 ns or more | 0.08 ns, reset removal at the fast corner | routed logic (stock flow) |
| logic_route | 0 violations | 0 | routed logic (stock flow) |

The drawn cells and the array pass DRC (the kit's KLayout deck and
Magic's full rules) and LVS, and `signoff run` gives SIGNOFF PASS for
signoff/gr_core.toml and signoff/gr_arbiter.toml in the same CI run,
which gives the arbiter_tie and core_skew rows above. The planted faults
(tests/faults/) are caught in that run: fault_qb_load fails
arbiter_resolve, fault_ota_swap fails ldo_startup and fault_core_open
fails LVS of the array. The second entry of the arbiter fault,
fault_qb_load_model, fails the model's offset row, and fault_lfsr_tap, a
wrong LFSR tap, fails logic_bench. The datasheet is doc/datasheet.rst.

## 2. Use

The project needs ngspice, Magic, netgen and KLayout, Icarus Verilog,
Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, gdstk
and matplotlib, and `signoff`,
the sign-off command installed on the design machines, which runs DRC,
LVS, extraction and every bench. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

The whole circuit at tt, on two mismatch samples:

    make main

The target first draws and extracts the core (`make layout` and `make
pex`), because the function bench simulates gr_top with the core's
extraction. For each sample (die) it prints one line a response with the
challenge in hex, RESP, the top path's lead at the arbiter inputs in ps
and the bench's judgement of the race, and then the sample's error count.
RESP is shown as invalid when RESP and RESP_B are not complementary. The
target exits non-zero when a row is missed or a record is missing or
garbled.

The tests, which CI runs (pytest, then `signoff run` on each configuration
in signoff/, the drawn blocks' own beside the whole IP's when there
are cores to spare):

    make test

`.ci/run` installs what the tests need and runs `make test`. `make rtl`
compiles rtl/gr_seq.sv for ngspice's d_cosim into build/rtl, and `make
test` runs it before signoff. `make logic` runs the logic's Icarus
testbenches and the stock OpenROAD flow into build/logic. `make figures`
draws the datasheet curves in doc/ from build/signoff/guess-race, the
folder of the last `signoff run`, and needs matplotlib. `make
layout` draws the core into build/gds and writes the LVS netlists into
build/lvs, `make pex` writes the array's extraction with its fingers
joined, and `make plot` renders doc/layout_core.png. `make tables`
regenerates the sizing tables in design/tables, and `make crossings` runs
each block's shortest bench at the crossing corners. `make results`
prints every row's figure with its corner from the last runs of
signoff/, as the table of section 1 quotes them. Two recorded
measurements run outside CI. `make shift-split` races four responses a
sample at every corner quiet, at +50 mV and at -50 mV of aggressor,
each repeated at twice the pacer and half the tolerance, and prints the
aggressor's linear shift of each race with its numerical error (about
1.5 CPU-hours). `make inputs` runs the regulator and the race over the
VREF and IBIAS conditions of the datasheet's section 10.

## 3. Simulation cost

`.ci/run` on a clean clone with an empty HOME took 31 min 47 s and
13,795 s of CPU on this machine's eight cores (commit "Block
configurations beside the whole IP's run only with cores to spare; the
CPU budget missed on this machine stands in the pending list"), and
1 h 43 min 46 s and 12,049 s of CPU when held to two cores as a 2-core
CI machine would run it (commit "README: files of the shift, the
response table and the runs outside CI"). That is within the budget of
13,000 CPU-s, with a margin that this machine's speed has exceeded on
slower days. A later eight-core run of the same sources (commit
"Design notes: the CPU ledger's control figures name the runs they come
from") took 26 min 37 s and 11,696 s of CPU. The reliability bench is
the longest, 6,606 CPU-s on two
cores, and its longest run took 371 s (ss_cold, eight cores).
doc/design_notes.rst, section 3, gives each bench's time in both runs,
the earlier runs and what was tried.

## 4. Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block. gr_core.spice is typed out by design/gen_core.py |
| benches/ | ngspice decks, one a bench. benches/stimulus/ is typed out by guessrace/stimulus.py |
| guessrace/ | Race records, Hamming distance, uniformity, flip rate, function errors and race shifts, the command benches of the schematic, the model and the logic, and the response table of `make main` |
| design/ | Device, stage and regulator sizing scripts, the tables they write, and the configurations of the runs outside CI (crossings, shift split, inputs) |
| signoff/ | Configuration, the locked limits and the list of open items |
| layout/ | gdstk script of the core, its balance check, the finger join and the layout picture |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| model/ | Additive-delay model (numpy, scipy), run by the model bench or as `python3 -m model PARAMETERS.json` |
| rtl/ | Challenge LFSR and response register (gr_seq.sv), and its Icarus testbenches in rtl/tb/ |
| flow/ | Stock OpenROAD flow settings and SDC of the logic |
| doc/ | Datasheet, its curves and their script, the row figures by corner (results.py), design review table, design notes and the layout picture |

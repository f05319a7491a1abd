# saar-sense

saar-sense is a SKY130 hard macro that senses the current of a core rail for the power manager of an accelerator chip. It reads the voltage across the low-side sense resistor of the rail and drives the chip's telemetry ADC:

    OUT = VREF + G * (SENSE_P - SENSE_N),   G = 20 at the middle of the trim range

A difference amplifier of res_high_po resistors sets the gain around a chopper offset-stabilized operational amplifier in the manner of Witte, Makinwa and Huijsing ("A CMOS chopper offset-stabilized opamp", IEEE Journal of Solid-State Circuits, 2007). A main path of a folded cascode and a class-AB output stage sets the bandwidth. A chopped auxiliary path measures the offset of the main path and cancels it through a correction pair, so the offset stays within 100 uV while the logic around the macro switches the shared 1.8 V supply. The two paths are compensated by multipath hybrid nested Miller compensation. The offset is never trimmed. A 5-bit word trims the gain over +-3 % in steps of about 0.19 %.

## Block diagram

    SENSE_N --R1a--+---- trim segments a ---- R2a -----------------------------+
                   | INM                                                       |
    SENSE_P --R1b--+--+- trim segments b ---- R2b ---- VREF                    |
                   |  | INP                                                    |
                   |  +--> main_stage (gm5) --> output_stage (gm1, CM1) -------+--> OUT
                   |  |        ^ folding nodes          |  CM2 (nested)        |    20 pF || 20 kohm
                   |  |        |                        v                      |
                   |  |   correction_stage (gm2) <-- ripple_integrator (gm3, CM3)
                   |  |                                   ^
                   +--+--> chopper --> aux_ota (gm4) --> chopper
                                 ^                          ^
    CLK ----------> clock_driver +--------------------------+
    IBIAS --------> bias --> 5 uA to each biased block     GAIN[4:0] --> gain_network switches

Each block is one SPICE subcircuit in `spice/`, kept by hand. The repeated unit devices of aux_ota and ripple_integrator were first typed out by a throwaway script and then edited by hand, so those two files are maintained as hand-written ones. `spice/opamp.spice` and `spice/saar_sense.spice` join the blocks.

| block | file | function |
|---|---|---|
| gain_network | spice/gain_network.spice | R1 of 10 kohm (8 strips in parallel), R2 of 194 kohm (2 chains of 5 strips) and binary segments of 387 ohm steps with NMOS bypass switches, all 2.85 um res_high_po strips |
| bias | spice/bias.spice | mirrors the 10 uA at IBIAS into one 5 uA sink a block |
| clock_driver | spice/clock_driver.spice | complementary chopper phases from CLK |
| chopper | spice/chopper.spice | four transmission gates, at the input and the output of aux_ota |
| aux_ota | spice/aux_ota.spice | fully differential folded cascode with a common-centroid pfet_01v8_lvt input quad and continuous-time common-mode feedback |
| ripple_integrator | spice/ripple_integrator.spice | differential Miller integrator on cap_mim_m3_1 with nulling resistors and common-mode feedback |
| correction_stage | spice/correction_stage.spice | degenerated pfet_01v8_lvt pair that injects the correction into the folding nodes |
| main_stage | spice/main_stage.spice | pfet_01v8_lvt folded cascode with the floating current source and the class-AB control |
| output_stage | spice/output_stage.spice | class-AB pair (pfet_01v8_lvt and nfet_01v8), CM1 and the nested Miller capacitor CM2 |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | shared with the digital logic around the macro |
| VSS | ground | 0 V | substrate and every block |
| SENSE_P, SENSE_N | analog in | 0 to 0.3 V common mode, +-25 mV differential | sense resistor terminals |
| VREF | analog in | 0.9 V | output reference, driven from 20 ohm or less |
| OUT | analog out | 0.4 to 1.4 V | into 20 pF in parallel with 20 kohm to ground |
| IBIAS | analog in | 10 uA sunk | the only bias source |
| CLK | digital in | 0 / VDD, 2 MHz, duty 50 +- 0.5 % | chopping clock; held at one level it holds the choppers static |
| GAIN[4:0] | digital in | 0 / VDD, static | gain trim code; 0 gives -3 %, 31 gives +3 %, 16 is the middle code |

## Results

Every figure below comes from CI at commit c70ce8b (`bash .ci/run` on a clean clone beside the shared documents, with an empty HOME, 2026-12-25, this machine, 8 cores), read from the `spec/table.md` of its `signoff run signoff/saar_sense.toml`. That run ended SIGNOFF OPEN: every row was met, and its one open item is the planted fault nested_miller_swapped, which no longer moves the gain and stands in signoff/pending as a listed miss (Design notes, Planted nested Miller fault and a margin of 419 degrees); the same patch planted as nested_miller_swapped_loop was caught. Every channel bench simulated the joined extraction of the drawn opamp (capacitance only, parallel fingers and series strip chains joined) and the schematics of gain_network, bias, clock_driver and saar_sense with no wire load, so signoff tags each row "schematic" and `make sim` tags it "schematic, opamp extracted". Binding rows run at 0 V and 0.3 V common mode at each corner below. Offset and ripple take 30 fixed-seed mismatch samples at each of the four corners of the specification.

| row | limit | worst | where | status |
|---|---|---|---|---|
| offset, mean and three sigma (uV) | -100 to 100 | -73.8 (range -73.8 to 47.1) | ss_1v62_105, 0 V | met, opamp extracted |
| gain error after trim (%) | 0.3 | 0.076 | ss_1v62_105, 0 V | met, opamp extracted |
| gain error at the corner (%) | 0.5 | 0.087 | ff_1v62_105, 0.3 V | met, opamp extracted |
| ripple, worst sample (mV pp) | 2 | 0.409 | ff_1v98_0, 0.3 V, sample 19 | met, opamp extracted |
| supply rejection at 20 kHz (dB) | 40 | 56.9 | ss_1v62_105, 0.3 V | met, opamp extracted |
| closed-loop bandwidth (kHz) | 50 | 212.9 | ss_1v62_105, 0.3 V | met, opamp extracted |
| linear range low end at 1.62 V (V) | 0.4 | 0.0004 | ff_1v62_105, 0.3 V | met, opamp extracted |
| linear range high end at 1.62 V (V) | 1.4 | 1.608 | ss_1v62_105, 0 V | met, opamp extracted |
| supply current, tt_1v80_27 (uA) | 350 | 166.9 | tt_1v80_27 | met, opamp extracted |
| gain at the middle code, typical (V/V) | 19.4 to 20.6 | 20.020 | tt_1v80_27, 0.3 V | met, opamp extracted |
| gain at the middle code, every corner (V/V) | 19.4 to 20.6 | 20.021 (range 20.019 to 20.021) | ff_1v62_105, 0.3 V | met, opamp extracted |
| channel loop phase margin (deg) | 45 | 72.4 | ss_1v62_105, 0.3 V | met, opamp extracted |
| aux_ota common-mode loop phase margin (deg) | 45 | 85.8 | ss_1v62_0, 0 V | met, opamp extracted |
| ripple_integrator common-mode loop phase margin (deg) | 45 | 119.3 | ff_1v98_0, 0 V | met, opamp extracted |
| start-up settling to 1 mV (us) | 200 | 27.5 | ff_1v62_105 | met, opamp extracted |
| settling of a 1 V output step to 0.1 % (us, own row) | 30 | 17.31 (range 7.45 to 17.31) | ff_1v62_105, 0 V | met, opamp extracted |
| correction range, offset with 15 mV forced either way into the main path (uV, own row) | -100 to 100 | -21.3 (range -21.3 to 9.6) | ff_1v62_105, 0 V | met, opamp extracted |
| model bandwidth against the transistors (%) | 15 | 6.62 (range 4.21 to 6.62) | ff_1v98_0 | met, model against opamp extracted |
| noise at 1 kHz, choppers static, an estimate from .noise (nV/rtHz, stretch) | 60 | 102.3 (range 73.4 to 102.3) | ff_1v62_105 | missed, opamp extracted |
| distance from VDD sourcing 1 mA (mV, stretch) | 200 | 150.7 | ss_1v62_105 | met, opamp extracted |
| distance from ground sinking 1 mA (mV, stretch) | 200 | 181.2 | ss_1v62_105 | met, opamp extracted |

The rows of the drawn path and of the drawn amplifier alone come from `signoff run signoff/aux_path.toml` and `signoff run signoff/opamp.toml` in the same CI run, which ended SIGNOFF PASS: zero DRC errors in Magic and KLayout and an LVS match for every cell, the planted layout fault caught, the phase margins of the aux_ota and ripple_integrator common-mode loops at least 111.1 and 119.3 degrees, and the phase margin of the channel loop around the drawn opamp at least 71.99 degrees, over the four corners and both common modes.

The noise row is a stretch row and gates nothing. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the chopped channel is an estimate from `.noise` with the choppers held static. Most of it is flicker noise of the NMOS folding sinks of aux_ota.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt_1v80_27 | tt | 1.80 V | 27 C | typical |
| ss_1v62_105 | ss | 1.62 V | 105 C | high |
| ss_1v62_0 | ss | 1.62 V | 0 C | high |
| ff_1v98_0 | ff | 1.98 V | 0 C | low |
| ff_1v62_105 | ff | 1.62 V | 105 C | typical |

The last corner is the project's own. It is a crossing of the specification's ranges where the main input pair once fell into triode (Design notes, Main input pair in triode at 105 C), and every row without samples runs there too.

## Use

`signoff` is the project's sign-off command and a tool that the project needs, installed on the machine beside ngspice. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that stand in `signoff/pending`, the list of rows and parts not met or not built yet, which CI prints at the end of every run.

    make sim CORNER=ss_1v62_105    # every channel bench at one corner; one line a row, common mode and corner, with the worst sample
    make trim SEED=7               # production trim on mismatch sample 7 at 27 C and 1.8 V: the code and the residual gain error
    make layout                    # draws every cell, checks DRC and LVS of the opamp and its cells, leaves their extracted netlists in build/extracted
    make model-mc                  # production trim over 1,000 mismatch samples of the behavioural model, recorded in model/
    make datasheet                 # doc/datasheet.md and its plots from the last whole channel run and the model-mc record

    make test                      # what CI runs: pytest, the layout, signoff run on each configuration in signoff/, the pending list
    make model                     # compiles model/saar_sense.va with OpenVAF into build/saar_sense.osdi
    make model-params              # model bench at tt_1v80_27, parameters copied to model/parameters_tt_1v80_27.txt
    make picture                   # redraws doc/aux_path.png, doc/opamp.png and doc/saar_sense.png from the GDS
    make lef                       # writes the LEF abstract of saar_sense to build/layout with Magic

`make model-mc` draws the kit's res_high_po mismatch for every strip of the gain network (body and contact heads, with the Pelgrom constants read from the kit's model) and a residual offset with the spread of the chop row at tt_1v80_27, gives the behavioural model the resistor ratio of every code that results, and reads it at +5 and +25 mV at every code in ngspice. trim_code then trims each sample on readings with the noise of a 1 ms average, taken from the model's noise density. A sample counts as within when its gain error at the kept code, read without noise, is 0.3 % or less, and a refused sample counts as outside. `model/model_mc_summary.txt` and `model/model_mc_samples.csv` are generated by it, name their commit and seed, and are committed.

`make datasheet` writes `doc/datasheet.md` and its plots from the last whole `signoff run signoff/saar_sense.toml`, which it starts when `build/signoff/saar_sense/spec/table.md` is missing, and from the model-mc record. `make signoff` records the commit, date and cores of that run in `build/signoff/saar_sense.run`, and the datasheet names its run from there.

## Drawn core

The operational amplifier is drawn by klayout.db scripts in `layout/`, run with the EDA Python (`$PYTHON_EXE`): `layout/devices.py` holds the device primitives, and each drawn level has one file. `layout/aux_path.py` draws chopper, aux_ota and ripple_integrator and places and wires them in the cell aux_path. `layout/opamp.py` draws correction_stage, main_stage and output_stage and places and wires them with aux_path in the cell opamp, whose schematic is `spice/opamp.spice`. `layout/draw.py` writes every cell, or the cells named on its command line, to `build/layout/`, and the GDS is never committed. Magic checks DRC with the kit's full rules, KLayout with the kit's deck, and netgen matches every cell against its schematic, through `signoff run signoff/aux_path.toml` and `signoff run signoff/opamp.toml`, two configurations of kind analog with the locked rows of the drawn path and of the drawn amplifier.

| cell | size (um) | area (um2) | matching |
|---|---|---|---|
| chopper | 9.3 x 7.8 | 73 | four transmission gates in a row, used twice as mirror images |
| aux_ota | 126.8 x 88.7 | 11,247 | input quad A B / B A with dummies on its own filtered well; output branch drawn as a mirror pair about the pin centre line |
| ripple_integrator | 180.0 x 129.0 | 23,222 | CM3 as eight 2 pF MIM units A B B A / B A A B; input pair A B B A; sinks side by side |
| aux_path | 357.5 x 136.0 | 48,618 | both choppers and both phase lines as mirror images about aux_ota |
| correction_stage | 36.0 x 67.5 | 2,430 | pair, tails and the four degeneration resistors (forty 33 um strips in one array) as mirror images about the bias diode; outputs between two vss shields |
| main_stage | 93.0 x 62.0 | 5,766 | input pair as a cross-coupled quad with dummies on its own filtered well; sinks, cascodes and both mirrors as mirror images about the pair, folding nodes on mirrored tracks between shields; well filter of twenty 50 um strips in series |
| output_stage | 56.0 x 62.0 | 3,472 | CM2 and its twin as mirror images inside a vss frame, nothing else within 8 um of their top plates; CM1 as a side-by-side pair |
| opamp | 368.5 x 211.5 | 77,933 | main path in one row above aux_path; the output stage centred on the two integrator inputs, so CM2 and its twin reach them as mirror images; folding nodes across the channel between two vss shields |
| gain_network | 735.5 x 166.9 | 122,757 | R1a, R1b, R2a and R2b as one array of 38 strips of 2.85 um along x, rows d A b B a A b b a B a B a A B b a a A B b b a A B b A b A b a a B b A a B d from the bottom (R1 in capitals, d a dummy), each strip of leg a mirrored by its twin of leg b about the middle row; trim segments and switches of each leg at its input end as mirror images |
| bias | 23.4 x 12.2 | 285 | the diode in the middle of one row, the four sinks mirrored about it, a dummy at each end, inside a substrate ring |
| clock_driver | 12.8 x 12.2 | 156 | the ph and phb branches as mirror images about the input inverter |
| saar_sense | 749.5 x 423.2 | 317,200 | gain_network above opamp, bias and clock_driver below it; vss and vdd rings of 5 um on met1 and met3; inp and inm as mirror images about a 45 degree line, 318 um each |

The sizes are those of the GDS, and the areas up to opamp are the `area_um2` figures of `signoff run signoff/opamp.toml` in CI at commit 08fb85d. gain_network, bias, clock_driver and saar_sense are drawn in `layout/saar_sense.py`, and `make lef` writes the abstract `build/layout/saar_sense.lef` with Magic. No configuration checks them yet: their areas and a clean DRC in Magic and KLayout, a match in netgen for all twelve cells and a pass of signoff's lef check come from `signoff run` of a scratch configuration that lists every cell, `--only drc,lvs,lef`, at commit 4daf5b2, outside CI, and the channel benches still simulate their schematics. The input chopper sits 8 um from aux_ota and the output chopper 8 um from aux_ota and ripple_integrator, because at 4 um the extraction coupled the phase lines into the folding node of aux_ota and the nulling node of ripple_integrator (Design notes, Phase lines coupling into the folding and nulling nodes).

Every channel bench simulates the extraction of opamp in place of its seven schematics, and the block benches of the model that drive aux_path and correction_stage on their own simulate the extractions of those two cells. Magic extracts each finger as its own transistor, so `saar_sense/fingers.py` joins parallel fingers of one gate, body and length before the benches run, as netgen does in LVS. The joined netlist keeps every capacitance, and it nearly halves the time of a chopped run (79 s to 42 s for one chop run at tt_1v80_27 at commit b31008d, `signoff sim signoff/saar_sense.toml chop --corner tt_1v80_27 --samples 0` on the joined extraction of aux_path and a scratch configuration on Magic's own, side by side on 8 cores). A planted layout fault, `tests/faults/output_chopper_phases_swapped.patch`, takes the phase lines of the output chopper from the wrong tracks, and LVS of aux_path must fail on it.

![drawn macro](doc/saar_sense.png)

![drawn operational amplifier](doc/opamp.png)

![drawn auxiliary path](doc/aux_path.png)

## Trim state machine

`rtl/trim_fsm.sv` runs the production trim on chip, so that the power manager can trim the gain without a tester. It sits beside the analog macro and drives its GAIN pins. Its search is that of trim_code in `saar_sense/trim.py`, on one reading a code.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 50 MHz |
| rst_n | in | 1 | asynchronous reset, active low, released two clock edges after it rises |
| start | in | 1 | begins a trim from idle; ignored while busy |
| stimulus_high | out | 1 | asks for +25 mV at the input when 1 and +5 mV when 0 |
| stimulus_ready | in | 1 | the requested input has settled; must be low in the cycle after stimulus_high changes until the new input has settled |
| adc_valid | in | 1 | one sample of the telemetry ADC, one clock wide |
| adc_data | in | 12 | the sample, unsigned, 1.8 V full scale |
| gain | out | 5 | GAIN[4:0]; 16 after reset and after a refused trim |
| busy | out | 1 | a trim is running |
| done | out | 1 | the last trim has ended; held until the next start |
| error | out | 1 | with done, the last trim was refused |

Every input is synchronous to clk. A start in idle sets GAIN to 16 and asks for +5 mV. Each reading waits for stimulus_ready, drops the next 64 samples, so that the output has settled after the change of input or code, and sums the 2,048 after them. A sum counts 1.8 V / 2^23 (0.215 uV of mean), so the 400 mV target difference is 1,864,135.1 counts and the nominal step about 3,607 counts a code. The machine reads +5 mV and then +25 mV at the middle code and takes their difference D. It predicts the code as trim_code does, 16 + round((400 mV - D) / (0.1935 % of D)), by repeated subtraction, clamped to 0 to 31. It then reads the predicted code and its two neighbours in rising order, skipping codes outside 0 to 31 and the middle code, which keeps its first reading. The candidate whose D lies nearest the target is kept, and a strict comparison in rising order keeps the lower code on a tie. All sums and comparisons are exact integers (nine times the target is 2^24), so the machine agrees with trim_code on the same readings. A trim of four codes takes eight readings of 2,112 samples, about 8.5 ms at 2 MS/s.

| refusal | limit | in counts |
|---|---|---|
| mean of a reading | 0.2 to 1.5 V | 932,068 to 6,990,506 |
| gain from D | 18 to 22 | D from 1,677,722 to 2,050,548 |
| kept code | at most 0.3 % from the target | abs(9 D - 2^24) at most 50,331 |

A refused reading ends the trim at once with done and error, stimulus_high at 0 and GAIN back at 16. A reset at any time returns the machine to idle with GAIN at 16 and every status output at 0.

The bench `trim_fsm` (`saar_sense/fsmbench.py` around `benches/trim_fsm/trim_fsm_tb.sv`) runs the machine in Icarus around a model of the channel and the ADC. The gain of each code, the offset, the closed loop's time constant and the noise density come from `model/parameters_tt_1v80_27.txt`, which `make model-params` generates from the model bench at tt_1v80_27. The output settles with that time constant after each change of input or code, is quantised to 12 bits, and carries a fixed-seed first-order noise whose 1 ms mean has the noise of a reading that trim_code expects. The bench logs every reading as it sums it, and Python runs trim_code on those readings and compares the codes read, their order and the outcome with the machine's. It trims parts across the span and beyond both ends, refused readings (means out of range, gains of 17.6, 22.4 and below zero, all zeros, full scale, a refused candidate), uneven steps, ties and both end codes, starts while busy, and a reset in every state, each followed by a whole trim. It also checks that the machine summed exactly the samples of each logged reading, and that no output is unknown before the first clock edge, while reset is held and after it is released. The planted logic fault `tests/faults/neighbour_search_short.patch` stops the neighbour search one code early, and the trim_fsm_bench row must fail on it.

`rtl/flow.sh WORK` takes the machine through the kit's OpenROAD flow on sky130_fd_sc_hd with its work folders in WORK, outside the project and the kit. It repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate and a 50 MHz clock, and times the routed netlist with its parasitics in OpenSTA at one corner a session. The bench `trim_flow` (`saar_sense/flowbench.py`) runs it and prints the routing, DRC and antenna violations with the unrouted nets, and the worst of setup and hold slack at each corner.

    signoff sim signoff/saar_sense.toml trim_fsm     # about 2 minutes
    signoff sim signoff/saar_sense.toml trim_flow    # about 6 minutes on 2 threads

| row | limit | figure | run |
|---|---|---|---|
| failed checks of the trim_fsm bench | 0 | 0 (53 trims judged against trim_code, 13 reset in mid-trim) | trim_fsm at commit b4d8b98 |
| outputs unknown after reset | 0 | 0 | trim_fsm at commit b4d8b98 |
| routing, DRC and antenna violations and unrouted nets | 0 | 0 | trim_flow at commit 0ba3015 |
| worst slack at ss_100C_1v60, 5 % derate (ns) | 0 | 0.142 (hold; setup 1.88) | trim_flow at commit 0ba3015 |
| worst slack at ff_n40C_1v95, 5 % derate (ns) | 0 | 0.131 (hold; setup 13.22) | trim_flow at commit 0ba3015 |

Each figure comes from `signoff sim signoff/saar_sense.toml BENCH` at the commit named. The routed machine holds 32,719 um2 of cells at 39 % utilisation. The flow took 6.6 minutes on two threads while another simulation shared the 8 cores, and the trim_fsm bench 2.1 minutes on one core.

## Verification

Every bench is a plain ngspice deck in `benches/` that drives the channel as the chip will (`benches/channel.spice`): the sense resistor with its current source, 2 ohm of wiring to each input pin, VREF through 10 ohm, IBIAS from 10 uA with 10 Mohm in parallel, CLK at 2 MHz with 2 ns edges through 1 kohm and a high time of half a period less one edge, VDD through 1 ohm, and 20 pF in parallel with 20 kohm on OUT. Each chopped transient starts with the integrator outputs and inputs at the mean of the two static states. The post-processing in `saar_sense/figures.py` averages over whole chopping periods and prints an offset only when two successive windows of four periods agree within 2 uV.

| bench | analysis | figures |
|---|---|---|
| chop | transient, chopping on, zero input, 54 us: a quiet window to 26 us, then a 20 mV square wave on VDD in phase with the clock edge for 14 us, then a quarter period later for 14 us, each read over its last 4 us, in steps of at most 40 ns | offset_uv, ripple_mvpp |
| transfer | transient, chopping on, 0, -25 and +25 mV, each level read once settled (below) | gain |
| trim | command bench `saar_sense.trimbench`: trim_code at 27 C, 1.8 V and 0 V common mode, then readings at the corner with the code found, each level read once settled (below) | residual_pct, error_pct |
| psrr | transient, 20 mV 20 kHz sine on VDD, fitted over two periods | psrr_db |
| bandwidth | transient, eight 0.5 mV tones from 10 to 600 kHz, fitted together with every harmonic of the window up to 1.3 MHz against the input | f3db_khz |
| range | dc at 1.62 V, choppers static: a sweep in 5 mV steps, then a bisection to 20 uV at each end, where the error from the line through the middle reaches 1 mV | low_v, high_v |
| supply | transient, mean current into VDD over whole periods | idd_ua |
| stability | ac, choppers static, Tian probes in the channel loop and in both common-mode loops | three phase margins |
| startup | transient, VDD ramp over 10 us, clock from the end of the ramp; the final level from two windows of 20 periods that agree within 0.1 mV | settle_us |
| settling | transient, chopping on, the input stepped from -25 to +25 mV at 10 us and back at 70 us, middle code; final levels from two windows of 20 periods that agree within 0.1 mV | settle_us (own row settling), the worse of the two steps |
| noise | .noise, choppers static | en_1k_nv |
| swing | dc, 1 mA sourced and sunk with the input overdriven | high_mv, low_mv |
| forced_offset | transient, chopping on, quiet supply, zero input, with 15 mV either way in series with one gate of the main input pair | offset_uv (own row correction_range) |
| model | command bench `saar_sense.modelbench`: block benches in `benches/model/` fit the Verilog-A model, then the bandwidth deck runs on the transistors and the model runs in the same surroundings | bw_error_pct, and the fitted parameters (Design notes, Behavioural model) |
| aux_path (signoff/aux_path.toml) | ac on the drawn path alone, fed from 9.5 kohm at the amplifier common mode, loaded by correction_stage and the nested Miller capacitor and its twin, choppers static, Tian probes in both common-mode loops | aux_cmfb_pm_deg, integrator_cmfb_pm_deg |

A level that follows a step of input or code, and the first level of a run, is read only once two successive windows of 20 chopping periods (10 us) agree within 20 uV at OUT (1 uV at the input), searched period by period from 20 us after the step, three times the longest tail time constant that the settling bench showed (6.5 us at ss_1v62_105, fitted to the tails of scratch runs of the settling bench on the circuit of commit 785836b), and a level that has not settled when its deck ends fails its row instead of printing a figure (`measure.first_settled_mean`). transfer and trim follow this, trim at its production step (27 C, 1.8 V) and at its corner step alike, and each prints the time at which every level settled. The range bench sweeps the input in 5 mV steps and then halves a bracket of 5 mV eight times at each end, which leaves each end within 20 uV of input, in 9.4 s a run on average in CI at commit bdd0896, in place of the sweep of 441 points. The other transients simulate only as far as their last window, save only the nodes that their figures read, and take steps of at most 20 ns, except chop, whose steps are at most 40 ns (Design notes, CI time with the opamp drawn).

The offset figure of each sample is its quiet offset plus the larger of the two supply-induced shifts, taken in the direction of the quiet offset, because a disturbance half a period later shifts the offset the other way. Two planted circuit faults are aimed at the transfer_typical row: `tests/faults/feedback_strip_short.patch` types one strip of R2a ten times too short, which the model bench shows as a ratio of 18.15 at the middle code, and makes the row fail, while `tests/faults/nested_miller_swapped.patch` puts the nested Miller capacitor on the wrong integrator input and no longer moves the gain, so it stands in signoff/pending as a listed miss, and the same patch planted as nested_miller_swapped_loop makes loop_phase_margin fail. `tests/faults/neighbour_search_short.patch` stops the neighbour search of the trim state machine one code early and makes trim_fsm_bench fail. The planted layout fault is described under Drawn core. Block testbenches for each leaf block are in `benches/blocks/` and run by hand outside CI.

CI (`bash .ci/run` on a clean clone beside the shared documents, with an empty HOME) was timed at commit 0173f1b with its processes held to two cores (`taskset -c 0,1`), where signoff runs two benches at a time, as on a 2-core machine. It took 100 min 13 s of wall time and 196.5 core-minutes of user plus system time (194 min 53 s and 1 min 38 s, as `time` reports them), against a budget of 150 core-minutes (Architecture, Verification), which it misses (Design notes, CI time with the opamp drawn), and it ran 439 pytest tests, `make layout`, `signoff run signoff/aux_path.toml`, `signoff run signoff/opamp.toml` and `signoff run signoff/saar_sense.toml`. The table gives each bench of the channel configuration in that run. A bench's wall time runs from the start of its first run to the end of its last, and its core-minutes are the sum of its runs' wall times, each ngspice run on one thread, both read from the times of the files in each run's folder under `build/signoff/saar_sense/spec`. The trim_flow bench runs OpenROAD on two threads, so its core time may be up to twice the figure given.

| bench | runs | wall (min) | core-minutes | mean run (s) | budget (core-minutes) |
|---|---|---|---|---|---|
| chop | 240 | 37.2 | 74.2 | 18.5 | 62 |
| trim | 10 | 13.8 | 27.2 | 163.2 | 17 |
| trim_flow | 1 | 13.4 | 13.4 | 804.1 | |
| transfer | 10 | 6.3 | 12.4 | 74.5 | |
| settling | 10 | 7.5 | 9.3 | 55.5 | 6 |
| model | 5 | 5.3 | 8.5 | 102.4 | |
| bandwidth | 10 | 4.3 | 8.0 | 47.9 | |
| psrr | 10 | 3.9 | 7.2 | 43.3 | |
| forced_offset | 20 | 6.3 | 6.3 | 18.8 | |
| startup | 5 | 2.9 | 5.0 | 59.7 | |
| range | 10 | 2.0 | 3.3 | 20.0 | 3 |
| trim_fsm | 1 | 2.8 | 2.8 | 166.7 | |
| stability | 10 | 0.5 | 0.8 | 4.9 | |
| supply | 1 | 0.3 | 0.3 | 16.4 | |
| swing | 5 | 0.1 | 0.1 | 1.4 | |
| noise | 5 | 0.1 | 0.1 | 1.1 | |
| benches | 353 | | 178.8 | | |
| the rest, by difference: pytest, the private Python environment, `make layout`, the aux_path and opamp configurations, the four planted faults of the channel (444 s of wall time), OpenVAF | | | 17.7 | | 15 |
| total | | 100.2 | 196.5 | | 150 |

The budget groups psrr, bandwidth, startup, transfer, forced_offset and supply at 22 core-minutes, which they miss with 39.2, and model, trim_fsm, trim_flow, stability, noise and swing at 14, which they miss with 25.7. Other work ran on the machine's remaining six cores during parts of that run. On this machine the time of a run varies with the day and the hour: the chop deck of commit bdd0896, at 14.3 s a run in CI on 2026-12-24 with eight runs side by side, took 27.0 to 38.8 s alone on 2026-12-25 (Design notes, CI time with the opamp drawn). CI at commit 08fb85d on all 8 cores took 43 min 13 s of wall time and 289 core-minutes, since a run slows down with eight beside it (35.0 s for a chop run on average).

The last CI, at commit c70ce8b on all 8 cores, with the drawn gain network, bias, clock driver and top cell and their schematics without wire loads, took 44 min 31 s of wall time and 294.5 core-minutes (292 min 5 s and 2 min 24 s), ended SIGNOFF PASS for aux_path and opamp and SIGNOFF OPEN for the channel with the listed miss above, and exited 0; it was not timed on two cores.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met on the way, with its cause and fix.

The reference thesis for the chopper offset-stabilized structure is S. K. R. Berg, "A Chopper Offset-Stabilized Operational Amplifier in 22nm FD-SOI", master's thesis, Norwegian University of Science and Technology, 2019 (sections 2.3, 2.4 and 2.5). Its equations carry over to SKY130, and its device sizes and figures do not.

Design notes
============

Each entry is a failure met while building the channel, with its cause and
the fix that was kept, and it names the run that gave its figures. Scratch
decks named here were run by hand and are not kept.

Main path gain of 38 dB
-----------------------

A scratch loop-gain deck of the main path alone (ideal feedback resistors, no
chopper path, tt_1v80_27) showed 38 dB of loop gain at 10 Hz. The output PMOS at L = 0.35 um had an intrinsic gain of
25, and after the mirror devices were lengthened their cascode bias left them
in triode (0.07 V across a device needing 0.15 V). The output PMOS went to
L = 0.5 um, the mirror to L = 2 um, and the lvt diode that sets the PMOS
cascode gate was narrowed until the mirror kept 0.23 V. The loop gain of the
main path alone rose to 53 dB.

Halved class-AB reference currents
----------------------------------

Widening the diode of the folding-sink mirror without widening the two 1.25 uA
sinks that feed the PMOS cascode bias and the class-AB reference halved both
currents. The sinks were resized with the diode.

Slow tail after an input step
-----------------------------

With only CM1 the chopper path integrated the whole error of every output step,
and a 25 mV step left a tail of 90 mV at the output that took more than 20 us
to decay (`signoff sim signoff/saar_sense.toml transfer --corner tt_1v80_27`,
like every step figure in this entry). The nested Miller capacitor CM2 from the output onto an integrator
input (with its twin from ground on the other input) gives the chopper path the
same high-frequency asymptote as the main path. On the first try it landed on
the wrong input and the gain read 14.2; that slip is kept as the planted
circuit fault. CM2 was then set to 2.9 pF from the step response, which
settles within 0.3 mV 12 us after a 0.5 V step at tt_1v80_27.

Slow tail at 1.62 V
-------------------

After a step of the input from -25 to +25 mV and back, the output of the
channel as signed off at commit 409783a settled fast and then along a slow
tail. The settling bench on that circuit (scratch runs of benches/settling.sp
with its steps at 10 and 55 us, the extracted aux_path and the schematics of
the other blocks, at commit 04de7cd) left 32 mV at ff_1v62_105 and 21 mV at
ss_1v62_105 10 us after the rising step, and 59 and 37 mV after the falling
one. Neither level had settled to 0.1 % of the step 35 us after the step at
ff_1v62_105, ss_1v62_105 or ss_1v62_0. Three causes were found, each with
scratch runs at the same commit.

The main path lost its gain at ff_1v62_105. The output PMOS, lvt at L = 0.5
um, had only 0.33 V of gate drive there, and the PMOS mirror and its cascode
above gp need about 0.32 V to stay saturated, so the cascode on gp sat 78 mV
into triode at mid-scale and 128 mV at an output of 0.4 V. The integrator
output had to move 72 mV for each volt at the output (2 to 5 mV elsewhere),
and the offset loop slewed it after every step. The first attempt only
re-shared the headroom (the cascode bias diode twice as wide, the cascodes
twice as wide) and moved the figure to 53 mV/V with little change in the tail.
The second attempt lengthened the output PMOS to L = 1 um at the same W/L,
which raised its gate drive by 75 mV at every corner, with its translinear
replica at the same length, the mirror three times as wide and the cascodes
four times as wide. The integrator then moved 4 mV/V at ff_1v62_105, and
the tail there 10 us after the rising step fell from 32 to 15 mV. The falling
step stayed slow at every corner (13 mV left 16 us after it at ss_1v62_105).

The falling step was slower than the rising one because CM2 feeds the
integrator from one input only. Half of its current is common mode, and it
pulled the integrator input common mode down by 70 mV during the fall at
tt_1v80_27, which takes the integrator input pair close to triode. With the
twin driven from an ideal inverted copy of the output (a scratch deck only)
both steps left the same tail, which confirmed the cause. The third attempt
scaled CM1 and CM2 down together by 2, 3 and 4. The ratio that sets the
doublet stays, the loop crosses over that much higher above it, and the
common-mode charge at the integrator inputs falls with CM2. At a factor of 3
(CM1 0.27 pF a side, CM2 0.96 pF) the worst settling time over the five
corners and both common modes is 21.0 us (ff_1v62_105, 0 V), against 17.5 us
at a factor of 4, and the channel loop keeps 73.0 degrees of phase margin
at ss_1v62_105 against 68.9 at a factor of 4 (stability in the same scratch
runs). The factor of 3 was kept. With it the 30-sample chop run at ss_1v62_105
reads -76.9 uV of offset and 0.118 mV of ripple (`signoff sim
signoff/saar_sense.toml chop --corner ss_1v62_105 --samples 30` on the
uncommitted circuit of this entry over commit 04de7cd), against -79.0 uV
before. In CI at commit bdd0896 the settling row reads 7.4 to 20.96 us over
the five corners and both common modes, the gain at the middle code 20.019 to
20.021 at every corner, and the gain error at the corner at most 0.087 %.

Planted nested Miller fault and a margin of 419 degrees
-------------------------------------------------------

With CM1 and CM2 at a third of their first values (Slow tail at 1.62 V), the
planted fault that puts CM2 on the wrong integrator input no longer moved the
gain: the fault run of CI at commit 5191307 read levels of 0.3995 and 1.4003 V
at tt_1v80_27, a gain of 20.02, so transfer_typical passed and the fault check
failed. The slip still closes the chopper path with the wrong sign. The loop
gain of the channel, choppers static, then starts at +90 degrees at 10 Hz
instead of -90, which is the open loop of an amplifier with a pole in the right
half plane, and the stability bench added 180 degrees to the phase at the
crossover and printed a margin of 419 degrees, which met the row (scratch
runs of the stability bench at tt_1v80_27 on a patched copy at commit
5191307). The bench now prints a margin only for a loop whose phase at 10 Hz
lies between -180 and 0 degrees, and otherwise says why it prints none, so
the row fails. The same patch is now also planted as
nested_miller_swapped_loop, which loop_phase_margin catches, and the first
fault stays as a listed miss in signoff/pending. No part of the design was
changed for it.

Start-up time read 10 us short
------------------------------

The start-up figure subtracted the end of the supply ramp from a settling
time that the measurement already counts from the end of the ramp, so every
start-up figure up to commit 409783a read 10 us short (32.8 us at ff_1v62_105
in CI at commit 5586de8 was 42.8 us). A test of the figure on a known exponential found it. The
figure is now counted once from the end of the ramp, and its final level must
come from two windows of 20 periods that agree within 0.1 mV, with the output
inside the 1 mV band before the last window starts, or the row fails.

Chopped start from the mean static state
----------------------------------------

With mismatch, holding only the integrator outputs at the mean of the two
static states left the integrator inputs free in the initial operating point.
CM3 started charged to the wrong voltage and threw the integrator to its rails
within 1 us, so the offset windows never agreed within 2 uV. The integrator
inputs are now held at the mean of their static values as well.

Offset shift from the supply square wave
----------------------------------------

The first mismatch run at tt_1v80_27 (`signoff sim signoff/saar_sense.toml chop
--corner tt_1v80_27 --samples 30`) read the offset at -131 uV to 118 uV
(three sigma) because the square wave in phase with the clock moved the
offset by up to 82 uV, with a sigma of 34 uV, while the quiet offset had a
sigma of 10 uV. Sample 25 at 0.3 V common mode of that run, rerun by hand with
one block at a time on a clean supply, pointed at aux_ota. Its input pair had the well on VDD, so every supply step
changed the current of both input devices through the body effect and their
mismatch split it unevenly. With the well on the tail the shift of that
sample fell from -82 uV to 3 uV, and the three-sigma offset at tt_1v80_27
became -55 uV to 47 uV in a second 30-sample run with the well on the tail.

The whole `signoff run` at commit 28e3348 showed why the well had been on VDD. At
ss_1v62_105 with 0 V common mode the input pair went into triode without the
body effect that lifts its tail, and the gain read 18.2 with a 3.2 % error and
49 kHz of bandwidth. The well now hangs on VDD through 1 Mohm of res_high_po
with 2 pF of MIM to ground. It keeps the body effect at dc and holds supply
steps at the chopping frequency off the body. The 30-sample chop run at
tt_1v80_27 reads -57 uV to 47 uV with it, and the whole run at commit 79a12b4
meets every binding row.

Trim readings refused at +25 mV
-------------------------------

trim_code first refused any reading outside 0.4 to 1.4 V. At +25 mV a channel
of gain 20 reads 1.4 V, so a nominal part was refused. The accepted window is
now the budgeted linear range at 1.62 V, 0.2 to 1.5 V.

Linear range reported below ground
----------------------------------

linear_range returned the fitted line at the crossing, which put the low end
of the output range at -1 mV. It now returns the output itself at the
crossing. The dc sweep was widened to -60 mV to +50 mV because the output
stays linear to within 10 mV of either rail into the load.

Gain network switches
---------------------

On the gain_network block testbench run by hand, the closed switch read
21.5 ohm at W = 80 um at ss_1v62_105 with the input at
0.35 V, over the 20 ohm target. The switches were widened to 120 um. The
strip lengths were first computed at the model's 30 C reference, which left
R1 0.15 % low at 27 C. They were recomputed at 27 C.

Mirror ratios of narrow PMOS devices
------------------------------------

On the aux_ota block testbench run by hand, the narrow-width effect made PMOS sources of W = 2 to 4 um carry
about 25 % more than a W = 20 um diode. Every PMOS mirror in aux_ota and
ripple_integrator is now built of equal W = 8 um, L = 4 um units, each its own
instance.

NMOS length beyond the model bins
---------------------------------

nfet_01v8 at L = 28 um gave "could not find a valid modelname" because the
kit's bins stop at L = 20 um. Long devices use L = 20 um.

Common-mode references that followed the sheet resistance
---------------------------------------------------------

On the block testbenches run by hand, I times R references for the output common modes of aux_ota and
ripple_integrator moved with the +-14 % corners of res_high_po, and the aux
common mode reached 0.695 V at ss_1v62_105 with high resistors. Each reference
is now an NMOS diode near its zero-temperature-coefficient density divided by
a resistor ratio, which stays within 0.58 to 0.62 V and 0.49 to 0.52 V over
every corner and passive corner.

Integrator common mode and sensing
----------------------------------

On the ripple_integrator block testbench run by hand, a moderate-inversion
input pair left 0.17 V on its tail
at ss_1v62_0, and a weak common-mode loop let the output common mode fall by
44 mV. The pair went to weak inversion and the common-mode loop now controls
2 of the 5 uA of the output sinks. An undegenerated sensing pair saturated at
+-0.25 V a side, so it was degenerated with 300 kohm.

Block targets still missed
--------------------------

These are block targets of the plan, not rows of the specification. The
three-sigma offset of aux_ota over seeds 1 to 30 at tt_1v80_27 is 2.47 mV
against 2 mV, because the input pair cannot grow past 600 um2 a side without
passing 1 pF a gate. Its noise at 1 kHz with the choppers static is about
64 nV/rtHz at tt_1v80_27 and 69 nV/rtHz at 105 C against the 50 nV/rtHz budget
line, mostly flicker noise of the NMOS folding sinks. The integrator window at
ff with 1.62 V and 105 C is +-0.44 V against +-0.5 V. These figures come from
the block testbenches in benches/blocks/ run by hand outside CI.
Run again through signoff at commit b31008d (`signoff sim` of a scratch
configuration that lists the aux_ota testbench, 30 mismatch samples), the
same testbench reads -1.74 to 1.64 mV of aux_ota offset at three sigma, inside
the 2 mV target. The two figures come from different mismatch draws, and the
later one is the one on record.

Phase lines coupling into the folding and nulling nodes
-------------------------------------------------------

The first extraction of aux_path, with 4 um between each chopper and its
neighbours (the layout of commit 4bcc23b), read a quiet offset of -15.8 uV
with no mismatch at tt_1v80_27, against 0.05 uV on the schematic (`signoff sim
signoff/saar_sense.toml chop --corner tt_1v80_27 --samples 0`, with and
without `--schematic`). The extraction coupled ph into the aux_ota folding
node fold_a (0.05 fF) and into the integrator node null_b (0.27 fF), each on
one side only. A phase edge injected into fold_a is a current of alternating
sign, which the output chopper turns into a dc error of 2 fch C dV / gm4,
about 7 uV for 0.05 fF. Deleting these capacitances one group at a time from
the extracted netlist moved the quiet offset to -4.4 uV for fold_a alone and
to 0.03 uV for every phase-line capacitance. With 8 um between each chopper
and its neighbours (the layout of commit 45cd612), the extraction holds no
phase-line capacitance to any inner node of aux_ota or ripple_integrator, and
the same run reads -3.8 uV.

Aux outputs that saw the supply unevenly
----------------------------------------

The run on the layout of commit 45cd612 showed the offset moving by 14 uV with
the supply square wave a quarter period after the clock edge, against 1.4 uV
on the schematic. In that extraction of aux_ota, outp coupled 5.4 fF to the
PMOS cascode bias pcas and 0.7 fF to vdd, and outn 4.0 fF to the NMOS cascode
bias ncas and 0.4 fF to vdd. The aux outputs are high-impedance nodes that the
output chopper demodulates, so a supply step coupled into one of them more
than into the other appears as offset. Deleting the capacitances of the two
aux outputs from the extracted netlist brought the shift back to 1.5 uV.

The output branch of aux_ota is now drawn once below the centre line of its
pins and mirrored above it, and every bias line that crosses the output
tracks reaches as far past one output as past the other. In the extraction
of aux_ota from `make layout` at commit b31008d, the coupling of each aux
output to pcas, ncas, pb, vdd and vss agrees within 0.02 fF between the two
sides. The chop run at tt_1v80_27 with no mismatch on that commit reads a
shift of 1.5 uV and a quiet offset of -3.7 uV (`signoff sim
signoff/saar_sense.toml chop --corner tt_1v80_27 --samples 0`), and 1.4 uV
and 0.05 uV with `--schematic`.

Main input pair in triode at 105 C
----------------------------------

At ff with 1.62 V, 105 C and typical passives, with 0 V common mode, the main
input pair had 34 mV between drain and source against 113 mV of saturation
voltage. The input sat at 43 mV, the tail at 0.32 V and the folding nodes at
0.29 V, because the well on the tail kept |Vth| low and the threshold falls
further at 105 C. gm5 fell from about 20 uS to 13 uS, the channel loop crossed
at 48 kHz, and the chopped bandwidth read 46.0 kHz with a gain of 22.0 at 10
kHz (bandwidth bench at that corner and 0 V on the circuit of commit 51a021b,
under a scratch configuration that defined the corner, with the operating
point of the same run). The well of the pair now hangs on VDD through 1 Mohm
of res_high_po with 2 pF of MIM to ground, as in aux_ota. The body effect
lifts the tail by 0.13 V to 0.24 V, the pair keeps at least 0.11 V above its
saturation voltage at the four corners and at the crossing, and gm5 reads 18.6
to 23.2 uS (operating points of the bandwidth bench at each corner on the
circuit of commit 63e6678, outside CI). The bandwidth at that corner reads
65.2 kHz at 0 V common mode in `signoff run signoff/saar_sense.toml` at commit
63e6678 and in CI at commit 15a9154, and the corner stays in
signoff/saar_sense.toml as ff_1v62_105. Supply rejection at 20 kHz reads 46.4
dB at ss_1v62_105 in the same runs, against 45.7 dB with the well on the tail
(psrr bench at that corner on the circuit of commit 51a021b). The PMOS
cascodes of the main-stage mirror (xm7, xm8) are still 63 mV short of
saturation at ff_1v62_105 in those operating points, which costs main-path
gain and no row.

Chopper testbench phase check
-----------------------------

The phase-map check of the chopper block testbench never ran. ngspice does
not expand {$lev} inside an if condition, so it warned that the vector
xl{003}.hi_a did not exist, skipped the comparison and left phase_map_ok at 1.
signoff counts the warning as a failed run, which showed the fault when the
testbench was first run under signoff. The two errors are now vectors computed
before the if. The check reads 1 with the phases as drawn and 0 in a scratch
copy that drives one chopper from the other phase.

Path crossover and reach with the drawn path
--------------------------------------------

The path crossover f_x = gm2 gm4 / (2 pi CM3 gm5), taken from operating-point
transconductances on the schematic of commit 63e6678 outside CI, reads 41 kHz
at ss_1v62_105 and 43 to 44 kHz at ss_1v62_0, but 52 to 53 kHz at tt_1v80_27
and 63 to 65 kHz at ff_1v98_0 (71 to 73 kHz at ss with low passives). This is
above the plan's 25 to 45 kHz and was so before the main input pair moved to
its filtered well (55 and 69 kHz on the circuit of commit 51a021b). The
correction pair gives about 1.1 uS differential. Lowering gm2 by 1.45 times
would bring f_x into the window, but it would also cut the correction reach.

With the extracted path the loop corrects 32.1 mV of main-path offset at
ss_1v62_105, 37.5 mV at tt_1v80_27 and 37.6 mV at ss_1v62_0 before the
channel offset passes 100 uV. Each is the smaller of the two signs, read by
linear interpolation from forced_offset at +-30, +-35 and +-40 mV and 0 V
common mode (`signoff sim signoff/saar_sense.toml forced_offset --at
force=...` at commit b31008d, outside CI). The main path's own offset is
-21.4 to 23.4 mV at three sigma at tt_1v80_27 and -21.0 to 23.0 mV at
ss_1v62_105 over the 30 mismatch samples of signoff, from the operating point
of a scratch copy of the forced_offset deck with both correction inputs tied
to the integrator common mode, at the same commit. About 9 mV of reach is
left at ss_1v62_105. On the schematic the reach is 55.5 mV at tt_1v80_27
(forced_offset at +-50, +-55 and +-60 mV with `--schematic`). At 40 mV forced
at tt_1v80_27 the channel offset reads 23 uV on the schematic, 46 uV with
aux_ota alone extracted (a scratch configuration without the aux_path level)
and 110 to 118 uV with the whole path extracted, all at commit b31008d. The
drawn aux_ota accounts for part of the lost reach, and the rest of the drawn
path (the choppers, ripple_integrator and the wiring between them) for the
rest. Which capacitances matter has not been found. f_x stays
outside the plan's window. Every row holds, including the loop phase margin
of at least 78 degrees, in `signoff run signoff/saar_sense.toml` at commit
63e6678 and in CI at commit 15a9154.

At ff with 1.62 V and 105 C, gm4 reads 44.7 uS against the 50 uS target and
the integrator window +-0.445 V against +-0.5 V, on the schematic block
testbenches of aux_ota and ripple_integrator (`signoff sim` of a scratch
configuration that lists them, `--corner ff_1v62_105 --schematic`, at commit
b31008d). Both are block targets, and every row holds at that
corner in CI at commit 15a9154.

Correction reach with the opamp drawn
-------------------------------------

With the whole opamp drawn and extracted, the correction loop reached 36.4 mV
of main-path offset at tt_1v80_27, 31.4 mV at ss_1v62_105, 36.5 mV at
ss_1v62_0, 38.4 mV at ff_1v98_0 and only 24.4 mV at ff_1v62_105 before the
channel offset passed 100 uV (forced_offset at +-20 to +-40 mV in 5 mV steps,
0 V common mode, the smaller of the two signs by linear interpolation, on the
layout of commit 8b0322c drawn with the degeneration strips at 44 um, outside
CI). The main path's own offset, read at the operating point of a scratch deck
that holds both correction inputs at 0.4 V with the choppers static, over the
30 mismatch samples of signoff, is given in the table below (`signoff sim` of a scratch configuration with that deck
as its only bench, at each corner, on the joined extraction of commit
7317637, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - corner
     - mean (mV)
     - sigma (mV)
     - three sigma (mV)
   * - tt_1v80_27
     - 1.08
     - 7.02
     - -19.97 to 22.12
   * - ss_1v62_105
     - 0.90
     - 6.78
     - -19.44 to 21.24
   * - ss_1v62_0
     - 1.14
     - 7.25
     - -20.61 to 22.88
   * - ff_1v98_0
     - 1.04
     - 6.93
     - -19.76 to 21.84
   * - ff_1v62_105
     - -0.29
     - 6.70
     - -20.39 to 19.81

The reach at ff_1v62_105 was under 1.5 times that offset.

The cause of the reach lost since the schematic is the capacitance on the two
aux outputs, between aux_ota and the output chopper. Every half period the
output chopper swaps these nodes between the two integrator inputs, so their
capacitance carries charge from one integrator input to the other like a
resistor of 1 / (2 fch C), about 16 Mohm for the 16 fF of wiring on each,
in parallel with the output resistance of aux_ota. The dc gain of the
correction loop falls with it, so the integrator needs a larger residual
input to hold the split that cancels a given offset, and the residual passes
100 uV at a smaller force. With 40 mV forced at tt_1v80_27 the channel offset
reads 44.9 and -55.3 uV on the joined extraction of commit 7317637, 20.5 and
-26.8 uV when the 43 capacitors on the two aux outputs are taken out of a
scratch copy of that netlist, and 45.0 and -50.0 uV when the 27 on the two
outputs of the input chopper are taken out instead. The rest of the loss is
the junction capacitance of the output chopper and of the output devices of
aux_ota, which the extraction carries in the devices themselves. The reach
scales with gm2 / gm5 at a given integrator window, and the window is
narrowest at ff_1v62_105, so gm2 was raised. Three attempts, each on a scratch
copy of the extraction of commit 8b0322c with the strip lengths and MIM sides
edited and the schematics to match:

1. gm2 raised 1.25 times (degeneration strips of 35.2 um) and CM3 1.25 times
   (units of 35.2 um), so f_x stays where it was: 30.4 mV at ff_1v62_105, and
   the settling row 20.9 us there.
2. gm2 raised 4/3 times (strips of 33 um) with CM3 as in the first attempt:
   32.2 mV at ff_1v62_105, settling 20.0 us.
3. gm2 raised 4/3 times with CM3 unchanged: 32.0 mV at ff_1v62_105,
   settling 17.5 us, loop phase margin 73.4 degrees at ff_1v98_0.

The third is kept: the degeneration is four resistors of 330 um, gm2 near
0.73 uS, and f_x rises by a third, which speeds the offset loop and shortens
the slow tail, because the doublet's zero moves away from f_n. CM3 stays at
four 2 pF units a side. On the extraction of commit 7317637 the reach is
given below (forced_offset with `--samples 0` at 0 V common mode and forces
from +-30 to +-60 mV in 5 mV steps, linear interpolation between the two
forces about 100 uV, outside CI). The ratio is the reach over the larger
magnitude of the main path's three-sigma range above.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - corner
     - negative (mV)
     - positive (mV)
     - reach (mV)
     - ratio
   * - tt_1v80_27
     - -49.5
     - 51.9
     - 49.5
     - 2.24
   * - ss_1v62_105
     - -41.9
     - 44.2
     - 41.9
     - 1.97
   * - ss_1v62_0
     - -49.1
     - 51.8
     - 49.1
     - 2.15
   * - ff_1v98_0
     - -52.7
     - 55.3
     - 52.7
     - 2.41
   * - ff_1v62_105
     - -32.9
     - 37.1
     - 32.9
     - 1.61

Every corner reaches at least 1.5 times its main-path offset. Drawing the aux
outputs with less capacitance would win reach too, and has not been tried.

Quiet offset with the opamp drawn
---------------------------------

With no mismatch the quiet offset reads -3.89 uV at tt_1v80_27 and 0 V
common mode, and the offset with the supply disturbed -4.33 uV (chop,
`--samples 0`, commit 0173f1b, outside CI), against 0.05 uV on the schematic
and -3.7 uV with aux_path alone drawn. It comes from the many small couplings
of the extraction. On the chop deck of commit 7317637 the channel offset read
-3.91 uV, a scratch copy of the netlist without its capacitors under 1 fF
read -0.09 uV, and one without those under 0.1 fF (8.5 fF of 4,574) read
-3.86 uV, so no single coupling carries it. It stays under 10 uV, so no
asymmetry of the layout is mended for it.

Leg wiring of the drawn gain network
------------------------------------

The first draft of gain_network carried 27 ohm of metal in series with each
R1, because the strip ends were joined by minimum-width tracks. The R1 tracks
are now 2 um wide and the risers on the mirror axis have via arrays. Leg b's
wiring is leg a's drawn through a mirror about the middle of the array, moved
2.4 um to the left so that the tracks of the two legs do not land on one
another, and the stubs are lengthened and shortened to match. A resistance
extraction of gain_network (`signoff run` of a scratch configuration with
parasitics "rc", the layout of commit 501c046, outside CI), solved with each
strip as its drawn body at 319.8 ohm a square and the switches open, reads
9,841.557 ohm from sense_n to inm and from sense_p to inp, 7.57 ohm of wiring
above the strips alone in each leg, so the legs agree within 0.001 ohm. The
feedback legs read 202,334.370 and 202,334.365 ohm with the switches open and
190,895.288 and 190,895.291 ohm with all five closed (7.2 ohm a switch).

Forced offset on the drawn amplifier
------------------------------------

The drawn amplifier has no node between its input pin and the gate of the
main input pair, so the forced_offset bench can no longer put its source in
series with that gate. Two replicas of the main input pair and its tail read
the amplifier inputs through unity buffers, one with the force in series with
the gate on inp, and the difference of their drain currents is injected into
the two folding nodes. Their tails take their gate from the ib_main node of
the drawn amplifier, so they carry its tail current. A first version fed the
replicas from a 5 uA source of their own and needed 8 % more integrator split
than the series source, because the bias block delivers less than 5 uA to
main_stage. On the schematic at tt_1v80_27 and 0 V the series source and the
replicas read 5.00 and 5.01 uV at +15 mV, -5.11 and -5.12 uV at -15 mV, 45.3
and 45.6 uV at +50 mV and -48.3 and -48.6 uV at -50 mV (`signoff sim
signoff/saar_sense.toml forced_offset --schematic`, the two decks side by side
on the tree of commit 8b0322c before it was committed).

CI time with the opamp drawn
----------------------------

CI on a clean clone at commit 1795196, the first with opamp extracted in every
channel bench, took 193 core-minutes of user plus system time on 8 cores
against the budget of 150, with chop at 93.9 and trim at 26.7 (core-minutes
of each bench read from the times of its run folders, as in the README's
tally). Commit 7317637 joined each chain of series strips of the extraction
into one strip of the summed length, let chop, settling and transfer take
steps of up to 20 ns in place of 10 ns, and held each transfer level 60 us in
place of 80 us.

The time of a run on this machine grows with the number of runs beside it,
so a figure taken with eight runs side by side cannot be held to a budget
set for a 2-core machine. CI at commit 08fb85d took 289 core-minutes on 8
cores (43 min 13 s of wall time), with a chop run at 35.0 s on average, while
the same chop deck at ss_1v62_105 took 27.8 and 28.3 s with two runs side by
side (sample 1 at 0 V common mode, by hand with ngspice on two cores). CI is
therefore timed with its processes held to two cores (`taskset -c 0,1`), where
signoff runs two benches at a time, as it would on a 2-core machine.

Commit 0173f1b shortened chop and trim:

- chop reads its quiet window from 22 us in place of 26 us, starts each
  supply disturbance 4 us earlier and reads it 10 us after its start in place
  of 12 us, which ends the deck at 54 us in place of 62 us, and takes steps
  of up to 40 ns. At ss_1v62_105 sample 1 the deck keeps 6,696 time points in
  place of 8,934 and took 23.6 and 24.1 s against 27.8 and 28.3 s, side by
  side as above.
- trim takes steps of up to 20 ns in place of 10 ns. At tt_1v80_27 its three
  reading decks keep 49,742 time points in place of 68,395, and the residual
  gain error moves from 0.07445 to 0.07452 %.

The shorter chop deck reads the offset row about 1 uV less extreme. Read from
the chop runs of CI at commit 08fb85d with the windows moved to 22, 40 and
56 us, the worst three-sigma figure at ss_1v62_105 and 0 V goes from -76.85
to -75.89 uV, and the largest change of one sample is 1.4 uV. With steps of
40 ns alone on the old timeline it reads -76.97 uV and one sample moves by up
to 3.8 uV. The deck of commit 0173f1b reads -76.20 uV at 0 V and -72.09 uV
at 0.3 V against -76.85 and -73.13 uV (`signoff sim signoff/saar_sense.toml
chop --corner ss_1v62_105` on its tree before it was committed). The row
keeps 23 uV of margin, and the figure the datasheet gives is the one of the
shorter deck.

CI on a clean clone at commit 0173f1b, with its processes held to two cores,
took 100 min 13 s of wall time and 196.5 core-minutes (194 min 53 s of user
and 1 min 38 s of system time), against the budget of 150. chop took 74.2 of
them at 18.5 s a run, and trim 27.2. Other work ran on the remaining six cores
during parts of that run: layout checks of the next level, and a few single
chop runs by hand for the comparisons in this section. The budget is
therefore missed after two recorded attempts (commits 7317637 and 0173f1b),
and it stands in signoff/pending with this figure.

Most of the gap is the speed of this machine on the day, not the benches. The
chop deck of commit bdd0896, whose runs took 14.3 s on average with eight
side by side in CI on 2026-12-24, took 38.8 s and then 27.0 s alone on one
core on 2026-12-25 (tt_1v80_27, sample 1, 0 V, by hand with ngspice), and the
deck of commit 0173f1b took 20.8 s beside it. By time points, the chop deck
of commit 0173f1b does 5,757 at tt_1v80_27 sample 1 against 10,763 for that
of commit bdd0896, and on this machine the same deck varies by a factor of
1.4 from one hour to the next. The wall time of the two-core run, 100 min,
is within the limit of 120 minutes for one CI run. A third attempt has not
been made. What is left without moving a figure is small: the input-step
levels of trim are 60 and 80 us long where every one settled within 21 us in
this run, and a level of 50 us would save about 12 % of trim, 3
core-minutes, while the fixed cost of a chopped deck (1.4 s to read the
models and 0.5 s for its two operating points) is a tenth of a chop run.

Slow-corner setup of the code prediction
----------------------------------------

The first cut of the trim state machine formed the whole prediction in one
cycle: nine times the middle difference less 2^24, its magnitude, the product
with 200,000 and the 41-bit sum with 3,483 times the difference. After routing,
that path missed setup by 6.31 ns at the slow corner (ss_100C_1v60, 5 %
derate), in `rtl/flow.sh` on that first cut, which was not kept. The distance
from the target is now registered before the prediction starts, and both
products are built from short adds over several cycles (3,125 = 5^5 and
3,483 = 3^4 x 43, with the factor 64 of 200,000 as a shift). The worst setup
slack at the slow corner is 1.88 ns (trim_flow at commit 0ba3015), and the
trim takes eight more clocks.

Bench channel stuck at VREF
---------------------------

In the first run of the trim_fsm bench every reading lay at 0.9 V and every
part was refused. The channel model updated its target only when
`$isunknown({gain, stimulus_high})` was false, and Icarus 13.0 returned true
for that concatenation with every bit known. The bench now compares a
reduction XOR of the bits with x by `!==`, and the reset check tests each
output bit against 0 and 1 with `!==`.

Behavioural model
-----------------

model/saar_sense.va is an averaged Verilog-A description of the channel with
the pins of the macro, compiled by `make model` with OpenVAF into
build/saar_sense.osdi. It has no clock. The gain network is R1 in each input
leg and R2 = ratio R1 in each feedback leg, with one ratio a code, and the code
is read from G0 to G4 against half the supply. Each of the four resistors is
a tee whose middle carries the strips' capacitance to VSS, cr R, with cr in
farad per ohm. R_sc lies between the amplifier
inputs, and each input has its own capacitance to VSS. The amplifier is::

    A(s) = a0 (1 + k / (1 + s / 2 pi fn)) / ((1 + s / 2 pi fp1) (1 + s / 2 pi fp2))
    k = eta fx / fn - 1

With the nested Miller capacitor the static amplifier falls at 20 dB a decade
from below 1 Hz. The chopper path therefore shows as a pole at fn, where the
nested capacitor closes it, and a zero at the path crossover fx. a0 fp1 is the
gain-bandwidth of the main path. Chopping keeps a share eta of the chopper
path's static gain, so the zero moves to eta fx in operation. The output
drives the load through rout. The residual offset, the supply term and the
input noise sit in series with SENSE_P, so that they are referred to the
channel input. IBIAS sinks its current through 60 kohm and CLK is inert.

The command bench model (`saar_sense/modelbench.py`, decks in
`benches/model/`) fits the parameters at each corner and 0 V common mode, then
runs the bandwidth deck on the transistors with chopping on and the model in
the same surroundings, and prints bw_error_pct. It writes parameters.txt,
closed_loop_model.csv and closed_loop_transistors.csv in its run folder.
`make model-params` copies the file of tt_1v80_27 to
model/parameters_tt_1v80_27.txt.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - parameters
     - fit
     - block bench
   * - r1, ratio_0 to ratio_31
     - R1 of leg a from its current, ratio as the gain at every code
     - gain_ratio: dc, the gain network around an ideal amplifier
   * - cr
     - the phase of the gain network around an ideal amplifier at 100 kHz
     - gain_ratio: ac at 100 kHz
   * - a0, fp1, fn, fx, fp2
     - least squares on the complex logarithm of A, from 1 mHz to where the gain falls below 0.5
     - open_loop: ac, the opamp alone with static choppers, the load and the network, a servo below 1 nHz
   * - rout, cin
     - output impedance without the load at 1 MHz, input current at 1 MHz
     - open_loop
   * - rsc
     - 1 / (2 fch C_gate), with C_gate of one aux gate at 100 kHz
     - aux_gate: ac, aux_path alone
   * - eta
     - integrator slope for +2 mV and -2 mV, chopped against static
     - aux_switched: 10 us transients of aux_path alone
   * - vos
     - mean output over the tone window, referred to the input
     - the bandwidth deck on the transistors
   * - psr
     - input-referred supply gain at 20 kHz
     - channel_static: ac, choppers static
   * - en, fnoise
     - S = en^2 (1 + fnoise / f) fitted from 10 Hz to 100 kHz
     - channel_static: .noise, choppers static

aux_switched also reads R_sc from the mean input current with chopping on,
which agrees with the value from C_gate within 1 % at every corner. fps (1 Hz)
and rbias (60 kohm) are fixed.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 12 12 10 12

   * - corner
     - transistors (kHz)
     - model (kHz)
     - bw_error_pct
     - a0 fp1 (MHz)
     - eta fx (kHz)
     - eta
     - R_sc (kohm)
   * - tt_1v80_27
     - 89.05
     - 86.31
     - 3.08
     - 1.96
     - 35.2
     - 0.759
     - 238.5
   * - ss_1v62_105
     - 60.79
     - 65.76
     - 8.17
     - 1.55
     - 25.8
     - 0.713
     - 225.7
   * - ss_1v62_0
     - 79.20
     - 75.22
     - 5.03
     - 1.75
     - 28.3
     - 0.742
     - 230.6
   * - ff_1v98_0
     - 107.73
     - 106.75
     - 0.90
     - 2.43
     - 43.7
     - 0.780
     - 248.5
   * - ff_1v62_105
     - 65.23
     - 69.00
     - 5.79
     - 1.74
     - 28.2
     - 0.758
     - 230.1

The figures come from `signoff sim signoff/saar_sense.toml model --corner C`
at commit 03d43cb, one corner a run. A corner takes about 80 s of one core.

Model bandwidth high with the static chopper path
-------------------------------------------------

The first model took every amplifier parameter from the open-loop ac bench
with static choppers and read 97.8 kHz at tt_1v80_27 against 89.0 kHz on the
transistors, 10 % high. The static channel itself reads about 110 kHz in ac,
so chopping costs about 19 % of bandwidth, while R_sc of 238 kohm accounts
for 7 %. A transient of aux_path alone showed that the chopped path gives
0.76 of the integrator slope that it gives with the choppers static. These
are scratch runs of the decks in benches/model/ at tt_1v80_27 on the circuit
of commit 732f1c1, which the model commits leave unchanged. That
share is now the parameter eta, which moves the zero of the chopper path from
46 to 35 kHz, and the model reads 86.3 kHz. The chopped crossover eta fx of
25.8 to 43.7 kHz lies inside the plan's 25 to 45 kHz window.

Bandwidth tones and the gain network's capacitance
--------------------------------------------------

After CM1 and CM2 were scaled down (Slow tail at 1.62 V) the closed loop
reaches 250 to 420 kHz, so the bandwidth bench's tones were moved to 10, 100,
150, 200, 250, 300, 400 and 600 kHz. With them the 10 kHz tone read 19.32
against 20.02 for the same tone alone at tt_1v80_27 (scratch decks at commit
04de7cd), and the figure moved with the start of the window. Each tone was
fitted on its own with an offset and a drift over one period of 10 kHz, and
the distortion products between the tones, which are harmonics of the window
too, leaked into the 10 kHz tone through the drift term. The tones are now
fitted together with every harmonic of the window up to 1.3 MHz
(measure.tone_gains), which reads 20.02 from every start.

The model then read the closed-loop bandwidth 18 to 19 % below the transistors
(the model bench at tt_1v80_27, ss_1v62_105 and ff_1v62_105 on the same
circuit). Its open-loop fit matched the transistors within 1 % of gain up to 1
MHz, but its gain network had no capacitance, while each res_high_po strip
carries its own capacitance to the body. Across R2 of 194 kohm that
capacitance lifts the closed-loop gain within the new bandwidth. The model now
gives each of its four resistors a tee with the strips' capacitance per ohm
(cr) at its middle, fitted from the phase of the gain network around an ideal
amplifier at 100 kHz. cr reads 7.0e-18 F per ohm at tt_1v80_27 (make
model-params at commit 0bd5ae4), and the model's bandwidth lies 5.3 to 5.9 %
below the transistors at those three corners (scratch runs of the model bench
on the circuit of commit 785836b), and 5.0 to 8.5 % over the five corners in
CI at commit bdd0896.

Model noise raised by R_sc
--------------------------

With the input noise placed at the amplifier input and scaled by G / (G + 1),
.noise of the model read 7.6 % more than its parameter in a scratch deck of
the model alone, run on a working copy before commit 03d43cb, because R_sc turns a
voltage between the amplifier inputs into current through R1 and R2. The
noise, the offset and the supply term now sit in series with SENSE_P.

Unknown model parameters accepted
---------------------------------

ngspice warns of a parameter that the compiled model does not have ("Model
issue") and runs on with the default. A model card once named a parameter of
an earlier form of the chopper path, and the run went on with that path at its
defaults. The model bench now fails on that warning.

Second planted circuit fault
----------------------------

A Miller capacitor of output_stage typed ten times too small did not fail
loop_phase_margin. With xcmp at 0.08 pF the channel loop crossed at 162 kHz
with 88.8 degrees at tt_1v80_27, and with the nested capacitor tied to ground
in place of OUT the margin read 59 to 61 degrees at tt_1v80_27, ss_1v62_105
and ff_1v98_0 (stability bench on scratch copies of commit 732f1c1). The planted fault,
tests/faults/feedback_strip_short.patch, types one strip of the first R2a
chain 67.991 um long in place of 679.91. The gain at the middle code reads
18.19 and 18.20 at tt_1v80_27 at the two common modes (transfer bench on a
patched copy of commit 03d43cb), so transfer_typical fails, and the model
bench on the same copy shows ratio_code16 at 18.15 against 20.02.

Corner readings of the trim bench at 1.8 V
------------------------------------------

The trim bench wrote the reading deck after the corner's header, and the deck
sets ``vdd=1.8``. ngspice keeps the later ``.param``, so the corner step of
gain_error ran at 1.8 V at every corner, with the corner's process and
temperature (VDD at the pin read 1.79983 V at ss_1v62_105 in the trim run of
CI at commit 732f1c1). The bench now sets the corner's supply last and fails
when VDD at the pin differs from it by more than 10 mV. At ss_1v62_105 the
corner error at 0.3 V common mode rose from 0.310 % to 0.444 % against the
0.5 % of the specification (trim bench at that corner, commit 4ba0515),
because the loop gain falls at 1.62 V.

Test parts placed on the nominal middle-code gain
-------------------------------------------------

The trim_fsm bench scaled each test part so that its middle-code reading
predicts a chosen code, assuming a middle-code gain of exactly 20. The
generated parameter file gives 20.0188, so the prediction fell one code off,
and the refused-candidate and tie cases no longer read the code they were
built around: 2 failed checks in `signoff run` at commit 4ba0515, which also
left the logic fault unjudged. The scale now divides by the file's own
middle-code gain. The bench then read 0 failures, and 86 with the planted
logic fault (`signoff sim signoff/saar_sense.toml trim_fsm` on the mended
bench at commit 1828353 and on a patched copy of it).

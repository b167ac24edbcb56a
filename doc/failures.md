# Design failures

Each entry gives what failed, the cause and the fix. Runs are named by bench and corner, and every figure is from the schematic: no layout or model existed when these runs were made.

## Bias decoupling outside the model bins

The first vbc decoupling device (nfet_01v8, W 40 um, L 40 um) stopped every fullscale run with "could not find a valid modelname". The continuous nfet_01v8 models are binned up to L = 20 um. The capacitor is now W 80 um, L 20 um, the same area.

## Static sweep in code order

The first static bench stepped the codes 0 to 1023 in order. At every carry several switch cells change at once, the off-side X nodes float in DC, and ngspice fell back to gmin stepping. One mismatch sample took more than 12 CPU minutes at tt. The sweep now steps through the codes in Gray order, so one bit changes per step, and the post-processing puts the levels back in code order. With rshunt = 1e10, abstol = 1e-10 and vntol = 1e-5 the operating point takes 31 iterations instead of 171 and a sweep point about 21, so a sample takes 147 s of analysis and about 45 s of parsing. DNL and INL of sample 1 at tt moved by less than 0.001 LSB between the two settings (0.0373 against 0.0371 LSB, 0.0400 against 0.0401 LSB).

## Array stand-in across the width bins

The switch-cell bench first fed bit 9 from one nfet of 1229 um total width with nf = 2. ngspice chose the model bin from the total width, which is past the 1 mm bin, and stopped. The stand-in is two instances of half the width.

## Cascodes of the small bits

With cascode width proportional to weight (0.5 um a unit), node X of bits 0 to 3 sat 25 to 45 mV below that of bit 9, because the narrow devices have a higher threshold. Every cascode now has 0.75 um on top of its share, and X stays within 0.386 to 0.407 V over all weights and corners in the switch-cell bench run as a plain ngspice deck with vbc from a DC source.

## CRR capacitor too small at ff

With the PMOS capacitor at 0.05 um a unit, the off side of the array leaked 0.146 LSB 8 ns after turn-off at ff, 1.98 V, 125 C, too close to the 0.25 LSB budget. At 0.07 um a unit it leaks 0.009 LSB with vbc from a DC source, and 0.0036 LSB with vbc from the bias block (switch_cell, ff).

## Latch feedback on the driver outputs

The first latch fed its feedthrough-cancelling inverters from dp and dn back to q and qb. That loop has a stable state with both outputs high, and the latch never captured. The inverters now form a small cross-coupled pair on q and qb.

## Clock driver skew

A transmission gate in the lclkb branch of the first clock driver left 45 ps between lclk and lclkb at ss. Both branches are now inverter chains, the lclkb branch with one stage fewer and sized to match, and the skew is 9 ps at ss with the bit-9 switch cell as load.

## Switch-gate drivers sized for a stand-in load

The latch drivers were first sized (pull-up 3 um, pull-down 1 um) for a 20 fF stand-in load. The switch cell presents about 80 fF on dp and dn, and with the real cell as load the gates crossed at 0.757 of dvdd at tt, too close to the 0.75 floor, with 0.52 ns from clock to crossing. The drivers are now 12 um and 2.5 um.

## Midscale glitch from a lopsided master latch

With the larger drivers the first midscale run at tt gave 9.26 pV s of glitch against the 5 pV s limit, and a tone run at tt with the same latch (reltol = 1e-3, a copy of the tone deck run outside `signoff`) read 53.9 dB against the 60 dB limit, its largest spur the second harmonic at -53.9 dBc. Both the 511 to 512 and the 512 to 511 transitions pushed v_diff up by about 15 mV for half a nanosecond, so the cause was no skew between bit 9 and the rest, which would change sign with the direction. In every bit dp rose about 50 ps before dn and fell later, so the outp side conducted longer in both directions. At the clock edge the slave's pass devices dump the charge of q into node m and that of qb into node mb. mb also carried the gates of the m inverter and of the hold inverter, while m carried almost nothing, so m bumped up further and q fell later. The two master inverters are now equal (2 um and 3 um) and m carries a dummy copy of mb's gate load. dp and dn now rise within 3 ps of each other, clock to crossing fell from 0.54 to 0.47 ns, the midscale glitch at tt is 1.48 pV s (midscale, tt) and the tone at tt reads 69.5 dB (tone, tt). With this latch the gates cross at 0.947 (tt), 0.979 (ss) and 0.926 (ff) of dvdd, 0.47, 0.72 and 0.38 ns after the clock (latch bench).

## Block benches set their own corner

The first latch and switch-cell decks carried their own `.lib`, `.param vdd` and `.temp` lines, so under `signoff` every corner ran at 27 C and `signoff` refused the runs. The decks now take the corner from `signoff`, and the switch-cell deck takes vbc from the bias block instead of a hand-set value per corner.

## vbn kicked by the first clock edge

The first tone run at tt with the balanced latch read 69.46 dB, but vbn drifted 0.196 mV over the analysed clocks, just inside the 0.2 mV at which the run is refused. The same run at reltol = 1e-4 gave 0.195 mV, so the drift was not numerical. At the operating point the slave latches held an arbitrary word (v_diff was +1.16 mV, near code 516, where the first code is 10), so the first clock edge stepped the output by about 500 codes. That step left vbn 0.30 mV low, and it then recovered with the bias's 1.4 us time constant through the whole record. The generated stimulus now sets each slave latch to the first code with `.nodeset`, so the first edge changes nothing. A real DAC sees its bias settled long before data starts, which is what the run now models.

## Static sweep at the cold corner

In the first whole sign-off run the static samples at ss (-40 C) took more than 15 minutes each, against 2 to 4 at tt. When a bit turns off, Newton walks its X node up the cascode's exponential characteristic by about n Vt per iteration, and n Vt is smallest when cold, so the steps ran out of iterations and fell back to gmin stepping (64 times in the first 128 codes of sample 6). With gmin = 1e-10 in the static deck the same 128 codes took 8063 iterations instead of 21156 with no gmin stepping, and the levels moved by at most 0.0015 LSB, almost all of it a common offset.

## Static samples past the run limit

The first CI run on a clean clone of commit e9eca50 took 64 min 44 s on 8 cores, 418 CPU minutes, and failed. Three static samples (sample 7 at ss, samples 1 and 5 at ff) were still running after the default 30 minutes and gave no DNL or INL. Every other check passed, and the planted fault was caught. Those samples fall back to gmin stepping hundreds of times even with gmin = 1e-10 in the deck, while eight runs share the machine. The static bench now has a 90-minute limit. The cause is not removed: the cold and hot sweeps still cost most of CI's CPU time, which puts a 2-core CI far past its 120 minutes. Making the sweep converge without gmin stepping is the open fix.

## Static sweep past the CPU budget

The sign-off of commit bc1113b took 209 CPU minutes, about three quarters of them in the 24 full static sweeps. Samples 2, 3 and 7 at ss fell back to gmin stepping at every one of the 1025 points, samples 1 and 5 at ff at 899 and 553, and ss sample 2 took 15 CPU minutes. Raising the DC iteration limit to itl2 = 400 changed neither the gmin stepping nor DNL and INL. Every step that turns a bit off leaves that bit's X node floating, and the sweep meets such a step at half of its 1024 points. The static rows now take each sample's levels by superposition from 22 DC steps: code 0 and every single bit in turn, each step turning one bit on or off, then codes 1023 and 511, which check that the bits add (row static_additivity). A sample takes about 15 s at every corner, including ss sample 2 and ff sample 1, which still fall back to gmin stepping at a few steps. Over samples 1 and 2 at tt and samples 1 to 8 at ss and ff, the check codes lie within 0.0052 LSB of the superposition (`signoff sim signoff/tubsteer.toml static`, schematic array, the sources of commit 7ff29a4). The full sweep is kept as `make static` and compared with the superposition by `make static-agreement` (run-time notes).

## Array layout: tap contacts and via2 enclosure

The first drawing of tubsteer_array failed Magic's full DRC with 4900 licon.7 errors: the tap contacts at the ends of each strip had 0.10 um of tap enclosure along the strip and 0.095 um across it, where the rule wants 0.12 um in one direction. The contacts now sit 0.05 um further in. The via2 at the end of every metal-2 track also failed (KLayout via2.5, 222 errors, Magic via2.4a, 888 errors), because the 0.3 um track left too little metal 2 around the via. Each track now ends in a 0.38 um metal-2 pad that reaches 0.2 um past the via. Both runs were `signoff run signoff/array.toml`.

## Array layout: bit lines over budget

The first extraction put b8 and b9 at 1.02 pF each, over the 1 pF budget of a bit line. The tracks lay in weight order at 0.4 um width, so the two longest ran side by side, and their coupling alone was 255 fF. Heavy and light nets now take turns across each column, the tracks are 0.3 um wide, and the vss rail under them and the vbn line are narrower. Bit 9 extracts at 0.851 pF and bit 8 at 0.840 pF (`signoff extract`, capacitance only, commit 094b6e6).

## Array placement in stripes

The first deal of the mirrored pairs to the bits took tied pairs always in the same order, so bit 9 took whole half-columns and the site map showed stripes. Sites are now dealt in groups of four mirrored about both axes (two on an axis), each group to the net furthest behind its share. Every centroid stays on the centre, the xy term of a gradient cancels as well, and bits 6 to 9 hold a mean squared radius within 0.65 % of the core's (`make layout`).

## Start-up time that moved with the step size

The first start-up bench let the transient take steps of up to 0.5 us, and the time for vbn to come within 0.2 mV read 0.1 us earlier than with smaller steps. The bench now limits the step to 0.1 us, which agrees with 0.02 us within 0.01 us (startup, tt, schematic array, commit 71f18cb).

## SFDR on the extracted array

With the extracted array in place of the estimated bit-line loads, SFDR fell from 69.53 dB (schematic array, tone at tt, sources of commit 8046ce5) to 64.96 dB at tt, 64.81 dB at ss and 64.52 dB at ff (tone, sources of commit 094b6e6). The largest spur at tt is now the third harmonic at -64.96 dBc, where the ideal record's largest is -70.23 dBc at bin 13. The bit lines extract at up to 0.85 pF against 0.31 pF estimated, and the midscale glitch at tt rose from 1.47 to 2.28 pV s in the same runs, which is the size of net transition impulse that gives such an odd harmonic. The same DAC with its CRR capacitors removed reads 66.91 dB at tt (tone_nocrr), so on the extracted array the CRR capacitors cost 1.9 dB instead of gaining. SFDR still meets the 60 dB row at every corner, and the 66 dB stretch row is missed. The cause of the third harmonic, and the CRR sizing against the larger com capacitance, are not yet worked on.

## Model timing by output side

The first model bench gave each bit a rise time constant for the output that gains the current and a fall time constant for the output that loses it, fitted to each side's current alone. For the small bits the side that gains the current first swings the wrong way, because the gate and CRR edges couple through the off cascode, so its shortfall area came out below its 50 % time and the fit gave bit 0 a rise time constant of -296 ps (model bench at tt, extracted array). The model now moves each bit's share of its current between the sides, with one time constant when the bit turns on and another when it turns off, both taken from the bit's differential current, whose area is the charge that the transition moves late.

## Model timing from code 0 alone

With each bit's timing taken only from transitions next to code 0, the model read 63.25 dB at tt against 64.96 dB on the transistors, and its largest spur was the second harmonic at -63.25 dBc, which the transistors do not show (model bench at tt, sources of 71ad421 before the change). Next to code 0 outp stands 250 mV above outn, and bit 0 then turned on in 317 ps of area but off in 621 ps, a difference that the model applied at every code. A regression of the charge error of each clock of the transistor tone on each bit's change, on the step size and on the step size times the distance from midscale found a term of -43 LSB ps per LSB of step and unit distance, which is odd about midscale and makes the third harmonic. The steps bench now also turns each bit off and on next to code 1023, and the time constants move linearly with the mean output difference over the transition. The model then reads 67.83 dB at tt, 66.78 dB at ss and 66.26 dB at ff against 64.96, 64.81 and 64.52 dB on the transistors (clean-clone CI runs of commits 5b8203e and 23656cc, which read the same), and the same regression on the model's record gives -45 LSB ps for that term.

## Model agreement at typical

The model's SFDR at tt stays 2.87 dB above the transistors', within the 3 dB of the goal model_sfdr_error_db but with little margin (clean-clone CI runs of commits 5b8203e and 23656cc, which read the same). The regression above shows the cause: in the tone the middle bits (3 to 7) move their charge 20 to 40 ps later, relative to bit 9, than they do when switching alone, and that skew adds to the third harmonic. A transient in which the bits switch together (the model's timing deck with the codes 0, 511, 512, 511, 1023, 0, 512, 511, run as a plain ngspice deck with the sign-off's settings at tt) confirms it: every bit's charge moves 5 to 20 ps later than the model's when the other bits switch the same way, and 15 to 30 ps earlier when bit 9 switches the other way. The model keeps each bit's timing independent of the others, so this interaction is not in it. The next step is a term per bit for the weight that switches with it in the same and in the opposite direction, measured in that transient.

## Model stepping that missed a clock edge

The first band run of the model read 28.36 dB at ff in bin 53 (make band on the sources of commit 5b8203e), where the other corners read 64 to 66 dB. The output held the level of code 937 for a whole clock where the code had turned to 1. The model stops stepping its output nodes once they have settled and waits for the next clock edge. When the settling ended on the step that fell exactly on an edge, it began to wait for that edge after the edge had already happened in the same time slot, and slept through the clock. It now waits on a flag that the edge sets when a bit moves, so an edge in the same time slot is not lost, and the testbench ends the record on its own time. The sign-off tone at tt, ss and ff read the same with the fix to 0.001 dB (67.832, 66.782 and 66.258 dB with the parameters of the CI run of commit 5b8203e). test_model_follows_every_code_when_settling_ends_near_an_edge fails on the old stepping and passes on the new.

## Yield and band runs killed for memory

The first rerun of `make yield` on commit 23656cc stopped when the kernel killed two of its model benches (ngspice status -9, out of memory). It ran beside `make band` with eight jobs and the CI run, and each run of the whole DAC or of the extracted array holds about 1.4 GB, so 16 of them filled the machine's 23 GB. The band run was stopped, restarted with four jobs, and `make yield` ran again beside it; both completed on the sources of commit 8360bfd. Runs of these benches on this machine are limited to about 14 at a time.

## vbc generator that did not track the bit lines

The first bias with bit-line cascodes generated vbl and vbc from two self-cascodes, each a diode at its cascode's current density over a triode device. At ff and 125 C the triode device of the vbc generator lost more mobility than that of the vbl generator, so node x rose 0.23 V above the bit lines where ss gave 0.12 V. The replica's output cascode, whose drain is the iref node at vbn (0.79 V at ff), then fell 50 mV into triode and the replica's bit-line cascode kept only 47 mV beyond its vdsat (operating point of bias, array stand-ins and switch cells at bits 0, 3 and 9 with the outputs held at their full-scale low level, plain ngspice with the sign-off's models at tt, ss and ff). vbc now stands a fixed step above vbl, the 9.8 uA of the generator through 15 um of res_high_po_0p35, so the bit-line cascodes see the same drop at every corner, and the replica's switch and cascode are twice a weight-32 cell's width, which lifts the replica's x by about 20 mV. The headroom bench then reads at least 70 mV at every corner.

## Full-scale operating point that fell back to a transient one

With the bit-line cascodes in place, the fullscale bench at ff and -40 C read +1.69 % at 1.62 V (signoff sim on the sources of commit b9cfe38), where every other point read within 0.02 %. Its operating point had failed the DC iterations, gmin stepping and source stepping, and ngspice had quietly taken the end of a 10 us transient instead, before vbn had settled. The same deck in plain ngspice converged and read -0.005 %. A limit of 500 DC iterations mended 1.62 V but not 1.8 V (+0.11 %, again by the transient fallback). The limit is now 1000 (itl1 in the sign-off's spice options), with which dynamic gmin stepping completes at all 27 points of tt, ss and ff and none falls back (fullscale at tt, ss and ff, signoff sim, worst point 0.018 %). After the bit lines were lowered 25 mV for headroom, two points at ff and -40 C fell back again in the CI run of commit a3645f3 (signoff noted it, and they read -0.034 % and -0.046 %). The fullscale deck now asks for ngspice's spice3 gmin stepping in 100 steps, which completes at all 27 points, and none falls back (signoff sim at tt, ss and ff, worst point 0.022 %). At the crossings it still fails at one point (ff_passives_high, -40 C, 1.8 V), where 300 steps failed at two others, so the deck also lengthens the transient fallback from 10 us to 100 us (optran), which lets the bias settle: that point reads 0.079 % by the fallback against 0.005 % by gmin stepping with itl1 = 5000 in a plain run with the sign-off's settings.

## Skew between the bits

The bit-line cascodes and the skewed CRR inverters took the direction-times-imbalance term of bits 3 to 8 from 17 to 43 ps down to 7.7 to 10.7 ps at tt (model bench, coefficient times the full-scale imbalance), but the code-independent skew of each bit against bit 9 stayed above the 5 ps of the project row skew.

Attempt 1, the design as built (model bench at tt, ss and ff, signoff sim on the sources of commit bbc1a46). Taken from the switch outputs' meters, every bit led bit 9, by 8 to 25 ps for bits 3 to 8 and up to 61 ps for bit 0. Most of that is not switching: the meters also carry each cell's own cascode drain junctions, which the bit's output step charges, and 2 R C_drain grows with the weight (about 20 ps for bit 9, 10 ps for bit 8). Taken from the cascodes' channel currents instead, bits 6 to 9 agree within 3.4 ps at tt, 4.1 ps at ss and 5.7 ps at ff, bits 3 to 5 lead by 4.5 to 8.3, 2.4 to 6.7 and 4.2 to 13.0 ps, and bits 0 and 1 lead by 52 and 19 ps at tt (66 and 26 ps at ff), all of it in their turn-on. The bits below 7 have CRR inverters floored at the minimum width, so their replacement and lift run fast against their capacitors, and the bits below 3 also have floored switches and CRR capacitors. The model bench now prints the skew from the channel currents.

Attempt 2 stretched each floored CRR inverter device in length by its full width ratio (up to 2 um), so that its W/L scaled with the weight. Bits 5 to 9 then agreed within 3.2 ps at every corner, but the bits below 5 turned late, by 13 to 17 ps for bit 4 and up to 696 ps for bit 0 at ss (model bench at tt, ss and ff): their drains, floored at the minimum width, and the longer gates load the slowed inverters more than their capacitors do.

Attempt 3 stretches each weight's floored inverter by the width ratio to a power set for that weight between attempts 1 and 2 (0.81 and 0.82 for weights 64 and 32, 0.33 for 16, 0.01 to 0.08 below). Bits 3 to 9 then agree with bit 9 within 2.5, 1.6 and 4.1 ps at tt, ss and ff. Bits 0 to 2 cannot be brought within 5 ps at every corner by one setting, because their skew moves by up to 56 ps between the corners at any setting: bit 0 reads -34.4, +3.0 and -52.7 ps and bit 1 -14.3, +9.3 and -22.0 ps at tt, ss and ff (model bench, signoff sim on the sources of this design). The row bit_skew stays open at 52.7 ps, set by bit 0 at ff. A one-LSB bit 50 ps early moves 0.01 pV s, a five-hundredth of the glitch row.

With the bit lines lowered for headroom (the note on headroom at a crossing), the CI run of commit a3645f3 reads bits 3 to 9 within 3.6, 2.9 and 5.0 ps of bit 9 at tt, ss and ff (bit 4 at ff, 5.02 ps) and bits 0 to 2 at up to 34.3, 5.9 and 53.3 ps. That is the best figure of the row.

## Headroom at a crossing: fast transistors with high resistors

`make crossings` on the sources of commit 0a2d182 met every row at the four crossings except the new headroom row at ff_passives_high (ff, 1.98 V, 125 C, resistors high): 30.1 mV against 50 mV, on the replica's output cascode. The resistor step that sets vbc above vbl was 15 um of res_high_po_0p35, so with high resistors vbc, and with it the replica's node x, rose about 16 mV, and the replica's output cascode, whose drain is vbn (0.80 V at ff), lost that much. The bit lines also sat higher at ff than the current sources need (142 mV beyond vdsat against 121 mV at ss). The triode device of the vbl generator is now 2.8 um long instead of 3.1 um and the step 14 um instead of 15 um, which lowers every bit line by about 25 mV and vbc by a further 10 mV. The headroom bench then reads 109, 100 and 90 mV at tt, ss and ff and 108, 78, 83 and 67 mV at the four crossings (signoff sim of benches/crossings.toml, headroom, at all seven corners).

## CRR gain over the band

The CRR capacitors were expected to lower the error spur at 24 to 29 MHz once the bit lines were isolated and the CRR inverters skewed. `make band` on the sources of commit 1ed4952 shows the opposite: the error spur with them is -70.5 and -71.9 dBc at 24.2 and 28.9 MHz at tt against -73.1 and -74.3 dBc without them (gain -2.6 and -2.3 dB), and at ss -1.3 dB at both tones. With the bit lines held by their cascodes, the transition error left is small (SFDR within 1 dB of the ideal record up to 35 MHz), and the charge that the CRR capacitors lift and return is now of its size. The one attempt made is the skewed inverters (replacement 26 to 37 ps ahead of the turn-on, CI run of commit 6cc0281), which did not turn the gain positive. Without the capacitors the off side of the array still leaks 1.46 to 1.66 LSB 8 ns after turn-off, so they stay. The figure is listed in signoff/pending as crr_gain_band.

## Model agreement over the band

The second form of the model agrees with the transistors within 0.13 dB at 5.47 MHz at tt and within 3 dB at 12 of the 16 band tones at tt, but reads 3.3 and 3.4 dB low at 18.0 MHz (with and without the CRR capacitors), 3.1 dB low at 41.4 MHz and 4.5 dB low at 47.7 MHz (make band on the sources of commit 1ed4952). The model's third harmonic grows faster with frequency than the transistors' does: its imbalance term is fitted to each bit switching alone, while in the tone the bits switch together (model notes, what the model leaves out). Its 1024-clock records and yield SFDR are therefore marked as the model's only. The figure is listed in signoff/pending as model_band_agreement.

## Segmented core: CRR capacitor fitted to the lift fraction

The first CRR capacitor of the one-geometry switch cell was 0.055 um wide for each unit of (weight + 17.5), where 17.5 counted the switch pair's capacitance in units of cascode width. It lifted X by 0.225 of the swing in the unary cell and 0.153 in b0 at tt (switch_cell, tt, schematic). The capacitor's effective width is about 0.4 um short of its drawn width, which matters in the narrow capacitors of the small cells. The width is now fitted on the bench's lift fractions, 0.0499 um for each unit of (weight + 25.4), and the lift of every cell lies within 2.4, 6.3 and 3.1 % of the unary cell's at tt, ss and ff (switch_cell, signoff sim on the sources of the merge of the segmented cells).

## Segmented core: replacement behind the switch threshold

With a 2.5 um NMOS in the CRR inverter and the latch's 12 um pull-up, the switch-cell bench read the replacement about 20 ps ahead of the switch's turn-on, but the midscale bench of the whole DAC read the unary cell's replacement 3.0 ps behind its gate's crossing of com + Vth(SW) at tt (schematic array). The pull-up had been sized for bit 9's gate, four times the unary cell's load, and drove a unary gate that much faster. The inverter's NMOS is now 4 um and the pull-up 6 um, and the worst lead is 4.1, 10.2 and 3.2 ps at tt, ss and ff (midscale, schematic array).

## Segmented core: bit lines lowered by the unit copy

Built of eight unit instances, the bias copy carries 9.9 uA at ss, where the 17.6 um device of the binary design carried 11.7 uA. The bit lines fell about 15 mV and the array's margin at ss fell to 70 mV (headroom, ss). The vbl triode device and its copy went from 2.8 to 3 um, which gives 83 mV.

## Segmented core: vbc step and the replica cascode

With a 14 um resistor step in the vbc replica, the bias replica's output cascode, whose drain is vbn, kept only 60.8 mV beyond its vdsat at ff with high resistors (headroom at ff_passives_high). With 12 um it keeps 80.7 mV there, while the bit-line cascodes keep 118 to 121 mV at ss and ff.

## Segmented core: headroom operating point at ff and -40 C

At ff, 1.98 V and -40 C the headroom bench's operating point ended on a false solution that read -159 mV of margin. It now uses ngspice's spice3 gmin stepping with a 100 us transient fallback (optran), as the fullscale bench does.

## Segmented core: latches started in the wrong state

With the latch clocks swapped for the decoder's timing, clk starts low, when each master holds and its slave is transparent. The nodesets of the first code sat on the slaves only, so the operating point took the masters' arbitrary states: in the model's step record at ss every source started on outp (12 nA through outn). The stimulus writer now sets the masters' nodes as well.

## Segmented core: skew of the binary cells

Every one of the 21 cells has the unary cell's switch pair and CRR inverter pair, and their gates cross the switch threshold within 2 ps of each other, but the current of the binary cells does not follow their gates as the unary cell's does. The row bit_skew takes each cell's outp cascode current halfway between its settled levels on the steps from code 0 to 1023 and back, and holds the mean of the two against unary cell t7 to 5 ps.

Attempt 1 had the CRR inverter's NMOS at 2.5 um and the latch's 12 um pull-up: 25.0 ps at tt (midscale, schematic array).

Attempt 2, the design as built, has the inverter's NMOS at 4 um and the pull-up at 6 um (the note on the replacement behind the switch threshold): 11.2, 31.2 and 52.5 ps at tt, ss and ff (midscale, schematic array). At tt b4 is worst, at ss b0 is 31 ps late, and at ff every binary cell is 42 to 51 ps early.

Attempt 3 tried two changes that keep the one-geometry rule. A switch of two fingers, with its X-side junction halved and the CRR capacitor refitted (lift spread 0.031 at tt), moved b0 at ff from -46 to -20 ps but left b4 at -51 ps (midscale at ff: 51.4 ps). A fixed capacitor on com (accumulation pfet, 6 by 3 um) read 55.6, 60.6 and 32.9 ps at tt, ss and ff, better at ff and much worse at tt and ss, with the glitch up to 2.66 pV s. Neither was kept.

The waveforms of the design as built at ff show the mechanism. On the step from 1023 to 0 the current of b3 falls from 9.7 to 5.2 uA while its dn gate is still rising, before the n switch conducts: the rising gate couples through the off switch's overlap into com, lifts com and the p side's X node and cuts off the small cell's cascode. When dp then falls, X is pulled down through the p switch's gate-drain capacitance and the current spikes to 38 uA before the lift cuts it off. A cell of 1 to 32 units therefore crosses half its current at the other switch's rising edge, 100 to 160 ps before the unary cell on the turn-off, and 10 to 60 ps after it on the turn-on. The skew follows the gap between the rising and the falling switch gate at 0.9 V (88, 114 and 204 ps at ff, tt and ss), not the capacitance at X, and whether a cell's dip reaches half its current flips its turn-off by more than 100 ps. A further attempt would narrow that gap in the latch's drivers while keeping the crossing margin. The charge involved is small: the midscale glitch reads 1.06 to 1.48 pV s against 5.

## Skew read at the half-crossing

The row bit_skew took each cell's switching instant where its outp cascode current first passed halfway between its settled levels. In a binary cell that current dips and spikes around the other switch's rising edge (the section above), a doublet that carries almost no charge, so the half-crossing read the binary cells 11.3, 14.6 and 51.4 ps from t7 at tt, ss and ff, most of them early, while their charge arrived late. The instant is now the charge instant by which the model times the cells: the edge plus the area between the settled level and the current's normalised change over the clock. Read so on the midscale tables of the CI run of commit 394a59c (`benches/post.py midscale` on each corner's run folder; the CI run of commit 1a62891 reads the same), b0 trails t7 by 609, 613 and 621 ps at tt, ss and ff, and b0 to b3 by 613, 320, 146 and 50 ps at ss. Skew times current is 0.71 to 0.98 fC in b0 to b2, nearly the same charge in every small cell, so the fix lies in the binary cells' switch pair and CRR sizes against their current. The three attempts above were judged at the half-crossing, and none has been made on the charge instant.

## Segmented core: model's second harmonic at the band edge

The first model of the segmented core read its error spur at 28.9 MHz at tt in bin 54 (-67.82 dBc), its second harmonic, where the transistors' largest error line is the third harmonic (bin 17, -72.27 dBc), and at 5.47 MHz 1.2 dB above the transistors (model and tone_bin37 at tt, extracted array, signoff sim on the sources of the merge of the segmented cells).

Replaying the model bench's parameters in Icarus one term at a time showed the cause: with the unary cells' difference between turn-off and turn-on time removed, the line at 28.9 MHz moves to bin 17 at -70.84 dBc, while the imbalance slope and the output conductance each move neither spur by more than 0.1 dB. The model's steps deck run on the tone records with the cascodes' channel currents saved (plain ngspice with the sign-off's initialisation, tt) showed that in the tones the unary turn-ons are 8 to 13 ps later than the step record's, and the turn-offs 1 to 4 ps later. A record of 1 to 15 unary sources switching together about midscale then showed that a turn-on one clock after a turn-off is 9.2 to 9.5 ps late even for a single source, while a turn-on after turn-ons from rest matches the lone steps within 0.4 ps; every edge also gets later as more sources switch (turn-offs by 0.5 to 6 ps, turn-ons by 9 to 14 ps, from 1 to 15 sources).

In the old step record every unary turn-on came in a climb of turn-ons alone. The step record now turns each unary source on, off and on again between 64k and 64(k + 1), so every turn-on follows a turn-off within two clocks, as in a tone. The fitted difference falls from 10.6 to 6.3 ps, and the model reads -74.66 dBc in bin 63 at 5.47 MHz (transistors -75.49, bin 63) and -70.90 dBc in bin 17 at 28.9 MHz (transistors -72.27, bin 17) at tt. Fitting the turn-on time on turn-ons after a turn-off alone gave a difference of 2.1 ps but moved the band-edge spur 0.2 dB further from the transistors, and was not kept. The delay that grows with the number of sources switching together is not in the model (model notes).

## Segmented core: model fault no longer caught

The planted model fault of the segmented core first typed the wire load on dp_t7 as 3.6 pF instead of 3.6 fF. With the first step record the model read 59.52 dB, only 0.48 dB under the row, and with the present record, in which each unary turn-on follows a turn-off, it read 60.12 dB (`signoff run signoff/tubsteer.toml --only faults` on the sources of commit 303b11e), so the row model_sfdr_tt no longer failed. A slip that swapped t7's outputs was tried next, but the model's metered netlist refuses a switch cell off outp and outn, so the model bench stopped without a figure instead of moving one. The fault now types the weight of t7's switch cell as 4 instead of 64, which the model does not catch either: the array still feeds the cell its 64 units, and the model bench reads 70.02 dB at tt (signoff sim model on the patched sources of commit 9b76230). The fault stays in and is listed in signoff/pending. A fourth slip, planted beside it, swaps the latch outputs of t7 at its switch cell, so that t7 steers its current to the wrong side: the model reads 24.34 dB at tt (signoff sim model on the patched sources of commit acbbe96), and the row fails.

## Segmented core: capacitance of com per unit current

The row com_capacitance_spread holds the capacitance of node com per unit current at 1 GHz, over the cells of weight 8 and up, within 0.3 of each other. Under the one-geometry rule of the segmented core every cell carries the unary cell's switch pair and the fixed part of its CRR capacitor, so com holds a fixed capacitance F in every cell and a part s per unit that scales with the cascodes. The spread between b3 and a unary cell is (F/8 + s) / (F/64 + s) - 1, which stays under 0.3 only while F is below about 2.9 s. Three attempts kept the rule, each run as `signoff sim signoff/tubsteer.toml headroom --corner tt` on the sources of commit acbbe96 with the change (schematic bias and switch cells with the extracted array); none was kept.

Attempt 1 drew the switch pair with one shared com diffusion, half the source area a switch and no source perimeter on the shared edge: 2.735 against 2.89 as built, headroom unchanged at 97.2 mV.

Attempt 2 also halved the switch of every cell to 4 by 0.15 um: 2.364. The fixed part fell from about 33 to 20 fF and s from 1.56 to 0.63 fF a unit, because com sees the X node and its CRR capacitor through the on switch.

Attempt 3 took the switches to 2 by 0.15 um with the CRR capacitor's fixed part refitted to 8 units: 1.705, with F about 10.8 fF against the 1.6 fF that the row needs, while the unary cell's triode drop took the headroom at tt from 97.2 to 80.3 mV. A switch small enough for the row (about 0.3 um) would leave the unary cell with a triode drop larger than the headroom margin.

The row stays open with the figure as built, 2.89 at tt, 3.10 at ss and 2.87 at ff (CI run of commit 9b76230). The fifteen unary cells agree within 0.009.

## Segmented core: error spur at the band edge

The segmented core was expected to bring the error spur at 24.2 and 28.9 MHz to -74 dBc or lower at tt; make band on commit 303b11e read -72.3 dBc (bin 35) and -72.2 dBc (bin 17). Replaying the parameters of that run's model at tt one term at a time (the model's own play and error-spur functions, called from a script not kept in the project) gave -70.90 and -70.66 dBc as measured, -74.48 and -73.49 with the delay's imbalance slope set to zero, -72.79 and -71.76 with the binary cells' timing set to the unary cells', and no change above 0.1 dB for equal rise and fall or for no output conductance. The largest term is the delay that moves with the output level: a transition's timing depends on the voltage of the output that it steers into, which the output cascodes pass to X. Three attempts were run, each as `signoff sim benches/band.toml tone_bin31 tone_bin37 --corner tt` on the sources of commit acbbe96 with the change (schematic blocks with the extracted array); the replay is the model's.

Attempt 1 is the CRR sweep (make crr-sweep on commit 303b11e, same circuit): half the CRR capacitor read -71.4 and -71.2 dBc, twice -71.7 and -72.0, against -72.3 and -72.2 at the size built.

Attempt 2 tripled the vbc and vbl decoupling in every cell: -72.7 and -72.6 dBc, 0.4 dB better, so the bias kick is no longer the main term. Not kept, for the area.

Attempt 3 took the output cascodes of every cell and of the bias replica to 0.3 um long and twice as wide: -75.3 and -73.4 dBc, with settling 1.13 ns and glitch 0.82 pV s (midscale at tt). But the larger X node left the CRR capacitor too small: switch_off_current read 0.54 LSB against 0.25, crr_lift_match 1.01 against 0.1, vbc_dip 1.016 mV against 1, and bit_skew 53.3 ps, with headroom 89.6 mV (midscale, switch_cell and headroom at tt). The model bench of this attempt ran past its time-out while the machine was loaded and gave no figure. Not kept: the CRR capacitor, the decoupling and the binary cells' timing would have to be refitted, and every corner and the band run again. It is the next step for this spur.

## Segmented core: two misses at the crossings

The six crossings of the specification's ranges ran on the segmented core in one run (crossing notes, the cells and decks of commit acbbe96; the commit that the run was made on added only a planted model fault and notes to them, and it did not land). Two rows that the sign-off's corners meet were missed there. The CRR replacement trailed its switch's turn-on by 2.2 ps in the worst cell at ss_cold_high_supply (slow transistors, -40 C, 1.98 V), against 4.1 ps or more ahead at tt, ss and ff. The static bench at ff_cold_high_supply gave no DNL or INL: six of its eight DC sweeps were refused by the bench's own checks and two failed the superposition check by 13.8 and 14.4 LSB, while the function bench's transient through the same kind of codes read 0.034 LSB there. At ss_cold_high_supply all fifteen unary cells read -2.17 ps and the binary cells +0.2 to +2.8 ps, against 10.6 ps at the sign-off's ss corner, which differs only in its 1.62 V supply (midscale of the crossing run and of the CI run of commit 9b76230, same cells). That fits a rising switch gate that crosses the switch's threshold sooner at the higher swing while the CRR inverter trips at a share of the supply; no run has tested it, and a stronger replacement edge is the fix to try.

Attempt 1 widened the NMOS of both CRR inverters in every cell from 4 to 6 um (`signoff sim benches/crossings.toml midscale --corner ss_cold_high_supply,ss,tt` on the cells and decks of commit acbbe96 with the change, schematic blocks with the extracted array). The replacement then came 2.13 ps ahead of the turn-on at ss_cold_high_supply, 19.3 ps at ss and 10.0 ps at tt, so the row was met there, but the stronger replacement cost the midscale transition: settling 1.46 and 1.73 ns at tt and ss against 1.37 and 1.64, glitch 1.41 and 1.64 pV s against 1.23 and 1.48, and bit_skew 15.0 and 18.4 ps against 11.2 and 13.8. It was not kept, since every corner, the band and the crossings would have to run again on it, and the loss at the sign-off's corners outweighs 4.3 ps of margin won at one crossing.

Four more attempts changed the CRR inverters of every cell, each run as `signoff sim benches/crossings.toml midscale --corner ss_cold_high_supply,ss,tt` on the cells and decks of commit 3585ad2 with the change (schematic blocks with the extracted array, one run folder each). The same command on the unchanged cells read 4.09 ps ahead, settling 1.37 ns, glitch 1.23 pV s and bit_skew 11.2 ps at tt, as in the CI run.

| Attempt | CRR inverter NMOS / PMOS (um) | Replacement ahead of turn-on at ss_cold_high_supply, ss, tt (ps) | Glitch at tt, ss (pV s) | Settling at tt, ss (ns) | bit_skew at tt, ss (ps) |
|---|---|---|---|---|---|
| built | 4 / 0.42 x 0.225 | -2.2, 10.6, 4.1 | 1.23, 1.48 | 1.37, 1.64 | 11.2, 13.8 |
| 2 | 4 / 0.42 x 0.35 | -2.31, 10.53, 3.91 | 1.47, 1.68 | 1.49, 1.75 | 11.1, 13.9 |
| 3 | 5 / 0.42 x 0.3 | -0.002, 15.44, 7.02 | 1.52, 1.75 | 1.50, 1.77 | 13.1, 16.4 |
| 4 | 4 / 0.84 x 0.225 | -2.54, 10.53, 3.75 | 0.99, 1.28 | 1.23, 1.53 | 12.0, 14.5 |
| 5 | 6 / 0.84 x 0.225 | 1.90, 19.35, 9.87 | 1.13, 1.41 | 1.32, 1.61 | 16.6, 19.2 |

The replacement edge follows the NMOS alone: a PMOS half as strong (attempt 2) or twice as strong (attempt 4) moves it by less than 0.4 ps, so the trip point is not what sets it; the NMOS discharging the CRR capacitor is. The PMOS sets the lift, and an earlier lift shortens the transition (attempt 4: glitch 20 % and settling 10 % lower at tt). Attempt 5 meets the row at the crossing and keeps the glitch below the built cells', but every NMOS step that wins margin at the crossing moves bit_skew, already open, further from its 5 ps limit (16.6 and 19.2 ps against 11.2 and 13.8 at tt and ss; ff was not run). None was kept: attempt 5 trades one missed project row for a larger miss of another, and it would need the band, the CRR sweep, the crossings and the sign-off run again, which were not run on it. The row stays in signoff/pending with the built cells' -2.2 ps.

The static bench's miss was the deck's. Its operating point at ff_cold_high_supply, rerun by hand from the run folder's deck of sample 1 with signoff's spinit, went through gmin stepping with device bypass on and ended in a state that is no solution of the circuit: vbn at 1.9 mV, the mirror gate at 0.28 V and 73 mA drawn from avdd with nothing to carry it. With bypass off the same operating point gave vbn 0.82 V. Keeping bypass for the op alone did not help, since the sweep's first step solves the operating point again with bypass on and reached the same state; nodesets on the bias nodes did not keep op out of gmin stepping either (that run was stopped after ten minutes without an operating point); and bypass off throughout, which gave levels that its checks accepted at tt, ss, ff and ff_cold_high_supply, took 14.3 minutes for the eight samples at tt against 8.3 in the CI run, on a loaded machine. The static decks now rerun op and the sweep without bypass only when op leaves vbn below 0.4 V, and print that they did: at ff_cold_high_supply every sample took the fallback and read DNL 0.153 and INL 0.226 LSB with 0.0198 LSB against the superposition check, and at tt none did and the figures were those of the CI run (`signoff sim benches/crossings.toml static --corner ff_cold_high_supply,tt` on commit 3585ad2 with the static decks of the commit after it). The crr_replace_lead miss stands in signoff/pending.

## Switch comment that its bench did not print

The comment beside the switch pair gave a triode drop of 17 mV at ss and 14 mV at ff in a unary cell and named the headroom bench, which printed no such figure. The headroom bench now prints the operating figures of unary cell t7 (t7_switch_drop_mv, t7_cascode_vdsat_mv, t7_cascode_ua_per_um and the two decoupling capacitances), and with the cells of commit acbbe96 (`signoff sim signoff/tubsteer.toml headroom --corner ss,ff,tt` on the headroom bench that prints them, schematic blocks with the extracted array) the drop reads 15.9 mV at ss and 13.2 mV at ff, so the comment now says 16 and 13 mV. The cascode's 44 and 64 mV vdsat, its 2.4 uA/um and the 0.99, 0.97, 0.98 and 0.96 pF of decoupling in the other comments agree with the same run.

## Segmented core: midscale glitch above the expected 0.5 pV s

The segmented core was expected to bring the midscale glitch to 0.5 pV s or less; the CI run of commit d04c8a9 reads 1.23, 1.48 and 1.05 pV s at tt, ss and ff (schematic blocks with the extracted array), within the specification's 5 pV s. No attempt aimed at this figure was run. Two attempts at other rows lowered it: output cascodes 0.3 um long read 0.82 pV s at tt (the error spur's attempt 3) and a CRR inverter PMOS of 0.84 um read 0.99 and 1.28 pV s at tt and ss (the crossing's attempt 4), each not kept for the reasons given with it. Both act on how fast the off cascode stops conducting (a longer output cascode, an earlier lift of X), which suggests where to work; that was not tested. The figure stands in signoff/pending.

## Full-scale trim: two forms set aside

The first form of the trim was a mirrored reference: iref into an NMOS diode, a switched NMOS mirror of 84 to 115 units and a PMOS mirror back into vbn. A pfet_01v8 diode of 64 / 1 um needed 1.14 V of source-gate voltage at 45 uA at tt and 1.25 V at ss, so at ss and 1.62 V the PMOS diode and its output differed by 0.4 to 0.5 V in drain voltage with no room for a cascode. With a low-voltage cascode on the PMOS mirror the block alone delivered 34 % too little at ss and code 0 (trial decks of the block, not kept). The built block passes the reference straight through and adds or removes only the trimmed share (bias notes, full-scale trim).

The second form switched the source stacks off at their feet. After a step down the charge of their channels drained through the PMOS mirror for tens of microseconds, and vbn took 14.2 us to come within 0.2 mV at ff (trim_step bench at ff). The built block keeps the sources conducting and steers them between the mirror and avdd, which brings it to 4.8 us at ff.

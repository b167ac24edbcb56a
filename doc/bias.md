# Bias loop and start-up

The bias block holds a 32-unit replica of the array. Its 32 current-source units sit in tubsteer_array on net rep with their gates on vbn, and the replica bit-line cascode (gate at vbl), replica switch (gate at avdd) and replica cascode (gate at vbc) sit in tubsteer_bias. The replica's bit-line cascode holds rep at the level of the array's bit lines, so the replica and the array see the same drain voltage. The reference current I_REF = 39.10 uA flows into the replica cascode drain, which is the iref port, and the level above ties iref to vbn through rtie (res_generic_m1, w = 0.5 um, l = 20 um, about 5 ohm). The array copies the replica current with the ratio 1023/32 at the same drain voltage.

The tie closes a loop. vbn sets the replica current, the replica cascode passes it to the iref node, and the iref node is vbn. There is no amplifier in the loop. The dominant pole is the vbn node with every array gate on it, and the second pole is at the replica cascode source near 1 GHz, so the loop is close to a single-pole loop whose unity-gain frequency is gm/(2 pi C). Here gm is the transconductance of the replica and C the capacitance of the vbn node.

## Cascode gate generators

Every switch cell stacks a bit-line cascode (gate vbl), the switch and the output cascode (gate vbc) on its bit line. The bit line must sit about 0.1 V above the current source's vdsat, and the bit-line cascode needs its own vdsat (52 mV at ss, 77 mV at ff) and 50 mV more across it. vbc must therefore stand above the bit line by that drop, the switch's triode drop and the output cascode's gate-source voltage with body effect.

Both generators run on a copy of the reference built of eight array units (xcopy0 to xcopy7, each 2.2 / 18 um), never of one wide device: SKY130 bins a 17.6 um device apart from a 2.2 um one, and such a device carried 11 to 20 % more than eight units over the corners. A PMOS mirror gives each generator the same 9.8 uA.

vbl comes from a self-cascode. Its diode (xline_upper) has the density of the bit-line cascodes, and the triode device below it (xline_lower, gate on vbl) sets the node xline, so the bit lines sit where xline does.

vbc comes from a replica of the unary cell's stack at one eighth of its current. From vbc down it holds a diode-connected output cascode and a switch (gate on avdd), both at the unary cell's density, then a res_high_po step, then a copy of xline_lower with its gate on vbl. That copy carries the same current as xline_lower, so the stack stands on the bit-line level. vbc is then the bit-line level plus the step, the unary switch's drop and the cascode's gate-source voltage at its own source level, so the threshold, the body effect and the switch drop are all replicated and only the bit-line cascode's drain-source voltage is a resistor drop. A step current taken from a resistor of the step's type was the other choice. It cancels the sheet resistance, but it gives a fixed voltage, which cannot follow the cascode's threshold over temperature or its body effect. The unary density is used because the unary cells carry 960 of the 1023 units and have the largest switch drop (17 mV at ss, against 0.3 mV in b0), so com of every other cell sits a little higher.

| Device | Size | Role |
|---|---|---|
| xcopy0 to xcopy7 | 2.2 / 18 um each, gate vbn | eight array units, 9.86 uA at ss |
| xmirror_in, xmirror_line, xmirror_cascode | pfet, 64 / 1 um each | mirror into the two generators; vdsat 67 mV at ss with 0.33 V across xmirror_cascode |
| xline_upper | 4.75 / 0.15 um, diode on vbl | a weight-8 bit-line cascode at its own current density |
| xline_lower | 1 / 3 um, gate vbl, triode | sets the self-cascode node, and with it the bit lines, near vdsat + 0.1 V |
| xstack_cascode | 4.095 / 0.15 um, diode on vbc | the unary output cascode at an eighth of its current |
| xstack_switch | 1 / 0.15 um, gate avdd | the unary switch at an eighth of its current |
| xstack_step | res_high_po_0p35, 12 um | the bit-line cascodes' drain-source voltage, 171 mV at ss and 199 mV at ff in a unary cell |
| xstack_line | 1 / 3 um, gate vbl, triode | copy of xline_lower, the bit-line level |
| xdecouple, xdecouple_line | 80 / 20 um each | 12.4 pF on vbc and 12.3 pF on vbl at ss |

The figures are from the headroom bench's operating point at ss and ff. Its least margins are 97.2, 81.6 and 85.7 mV at tt, ss and ff, on an array unit of b2 or b3 at tt and ss and on the replica's bit-line cascode at ff, and 79.3 to 87.2 mV at the six crossings of benches/crossings.toml (signoff sim of headroom on the schematic array). The step is 12 um rather than 14 um because at 14 um the replica's output cascode, whose drain is vbn, kept only 60.8 mV at ff with high resistors.

## Decoupling at the switch row

Each lift and replacement of a CRR capacitor pulls charge through the output cascodes' gate capacitance from vbc, and each com step through the bit-line cascodes' from vbl. Every switch cell therefore holds its own share of decoupling, an nfet in inversion on vbc and another on vbl, each 0.5 um wide a unit and 4 um long (32 by 4 um in a unary cell, 0.5 by 4 um in b0). A unary cell adds 0.99 pF at ss and 0.97 pF at ff to each net, and the 21 cells together about 15.8 pF, beside the bias block's 12.4 pF. The core needs no separate decoupling block. The midscale bench of the whole DAC reads a vbc dip of 0.40 mV and a vbl dip of 0.06 mV at tt.

## Loop gain

The loop is opened at the tie by Tian's method, which keeps the loads of both sides in place. A plain break at the tie would leave the iref side loaded by the cascode drain alone, a few tens of fF, and would move the crossing past the second pole. The loop bench (benches/loop.sp) places a series voltage source between rtie and vbn and a shunt current source on the rtie side of it. The rtie side is the driver side, at which the loop's signal arrives, and the vbn side is the load side. Two AC runs from 10 Hz to 10 GHz, 20 points a decade, give the loop gain T.

| Quantity | Run | Definition |
|---|---|---|
| T_v | 1 V in the series source | -v_driver / v_load |
| T_i | 1 A in the shunt source | i_driver / i_load, with i_load the current in the series source and i_driver = 1 A - i_load |
| T | both | (T_v T_i - 1) / (T_v + T_i + 2) |

The unity-gain frequency is the highest frequency at which |T| crosses 1, interpolated on log axes between sweep points. The phase margin is 180 degrees plus the phase of T there, or the least such margin when |T| crosses 1 more than once. The measurement fails when |T| is not above 1 at the lowest frequency or not below 1 at the highest, and when T is negative at the lowest frequency.

gm and C are measured apart from the loop-gain runs. gm is d(I_REF)/d(vbn) between two operating points at I_REF 0.5 % below and above nominal, taken as a DC sweep of the reference source. C comes from a third AC run in which the reference source itself carries 1 A with the loop closed. Below the second pole the node's admittance is gm + j 2 pi f C, so C is the imaginary part of 1 A / v(iref) over 2 pi f, read at 100 kHz. The bench prints ugf_ratio = ugf_hz / (gm / (2 pi C)).

The arithmetic is in python/tubsteer/bias.py and runs as `python3 benches/post.py loop`. Its tests in tests/test_bias.py cover a single-pole loop (A0 = 1000, pole at 100 Hz), a two-pole loop with 45 degrees of margin, Tian's formula on a synthetic network with loads on both sides, loops that never cross unity, and missing or garbled tables.

## Start-up and loss of the reference

The start-up bench (benches/startup.sp) holds the same circuit at code 1023, with all current into outp and a 0 V sense source in each load. An operating point at full supplies gives the final vbn. One transient then starts from zero (uic) and runs through the events below.

| Time | Event |
|---|---|
| 0 to 1 us | avdd, dvdd, the reference supply and I_REF ramp from zero to their full values |
| 50 us | I_REF falls to zero in 5 ns |
| 60 us and 150 us | output current read, 10 us and 100 us after the removal |
| 151 us | I_REF returns in 5 ns |
| 200 us | end of the record |

| Figure | Definition |
|---|---|
| settle_us | time from the start of the ramp until vbn comes within 0.2 mV of its final value and stays there up to the removal |
| off_10us_ua, off_100us_ua | current of both loads 10 us and 100 us after the removal |
| recover_us | time from the return of I_REF until vbn is back within 0.2 mV |

0.2 mV is the vbn drift at which the tone run refuses its record. With the reference removed, vbn decays through the replica in subthreshold and the output current falls as about C n Vt / t, so it never reaches a final value and the off currents are defined only by the time at which they are read. A settling time is refused when vbn enters the band less than 5 us before its window ends. The transient has a maximum step of 0.1 us. At 0.5 us the settling time came out 0.1 us early, while 0.1 us and 0.02 us agreed within 0.01 us.

## Full-scale trim

tubsteer_trim stands between the host's iref pin and the core's iref, the replica drain that the core ties to vbn. Five static pins, trim4 to trim0, give a signed code s from -16 to +15 in two's complement with trim4 the sign. The trim acts on the current into the replica and never on the array, so the array's matching and the static rows do not move with it.

The reference passes through the block on a metal wire (rpass, about 5 ohm), so at code 0 no trim device carries current into or out of that node and the iref pin stays at vbn. The fullscale bench reads -0.035 to +0.028 % over its 27 points at tt, ss and ff with the block in place at code 0. The trim is made of stacks, each three array units (2.2 / 18 um) in series with their gates on vbn. A stack carries about a third of a replica unit's current, 0.98 % of the reference at tt. Every unit is a separate instance, so each draws its own mismatch.

| Code | Pins | Devices on | Replica current, ideal |
|---|---|---|---|
| -16 to -1 | trim4 high | one sink stack, and the sinks of the bits trim3 to trim0 that are low (8, 4, 2, 1 stacks) | I_REF / (1 + n k) for n = -s sinks |
| 0 | all low | none | I_REF |
| +1 to +15 | trim4 low | the sources of the bits that are high (8, 4, 2, 1 stacks) | I_REF / (1 - 7/8 s k) |

Here k is the share of a stack against the replica, about 1/96. A sink stack is diode-connected on the iref node beside the replica, so it takes its share of the reference away from the replica. A source stack pulls its current from an 8-unit PMOS diode, and a 7-unit mirror (each unit pfet 4 / 4 um) returns 7/8 of it into the iref node, so a step up is about as large as a step down and the top code reads about +15 % instead of the +18.5 % of whole stacks. The sinks are switched at their feet, where the switch gates see the whole supply. An NMOS or PMOS switch at vbn (0.78 to 0.88 V) would barely turn on at ss and -40 C. The sources always conduct and are steered between the mirror and avdd. A first form switched them off at their feet, and the charge of their channels then drained through the mirror for tens of microseconds after a step down, and vbn took 14.2 us to come within 0.2 mV at ff (trim_step bench), against 4.8 us with steering.

The form of a mirrored reference (an NMOS diode of N units, a switched mirror of 84 to 115 units, a PMOS mirror back into vbn) was set aside because of the PMOS. A pfet_01v8 diode of 64 / 1 um read 1.14 V of source-gate voltage at 45 uA at tt and 1.25 V at ss in a trial, so at ss and 1.62 V the NMOS mirror drain sits near 0.4 V and the PMOS diode and output differ by 0.4 to 0.5 V in drain voltage, with no room for a cascode. In a trial of that form alone, with a self-biased low-voltage cascode on the PMOS mirror and its output held at 0.85 V, the block delivered 34 % too little at ss and code 0. In that form the whole reference passes through two mirrors at every code, while here only the trimmed share does.

The trim bench (benches/trim.py) runs the fullscale circuit with the pins driven from one swept source and takes full scale at all 32 codes in one DC sweep, with the reference at 0.9, 1 and 1.1 times 39.10 uA. At 1.1 and 0.9 times it takes the code nearest 1.25 mA and gives its residual in steps of the step towards 1.25 mA, so half a step or less means no other code lies closer. The steps are taken over all 31 steps at each of the three currents. The trim_step bench steps the pins from -16 to +15 at 2 us and back at 42 us on the start-up circuit and gives the time for vbn to come within 0.2 mV of its operating point at each code, judged against the start-up bound.

| Figure | Row | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Code found, reference 10 % high | | | -10 | -10 | -11 |
| Residual (steps) | | | 0.286 | -0.006 | -0.260 |
| Code found, reference 10 % low | | | +12 | +11 | +12 |
| Residual (steps) | | | 0.337 | -0.444 | -0.050 |
| Largest residual (steps) | trim_residual | 0.5 | 0.337 | 0.444 | 0.260 |
| Smallest step (%) | trim_step_min | 0.7 | 0.842 | 0.865 | 0.810 |
| Largest step (%) | trim_step_max | 1.3 | 0.995 | 1.008 | 0.961 |
| Monotonic | trim_monotonic | 1 | 1 | 1 | 1 |
| Full scale at -16 against code 0 (%) | | | -13.41 | -13.76 | -12.93 |
| Full scale at +15 against code 0 (%) | | | +14.83 | +15.13 | +14.27 |
| vbn settling after -16 to +15 (us) | | | 5.33 | 3.99 | 6.75 |
| vbn settling after +15 to -16 (us) | | | 3.85 | 2.95 | 4.79 |
| vbn settling, the later of the two (us) | trim_settle | 15 | 5.33 | 3.99 | 6.75 |
| vbn step between -16 and +15 (mV) | | | 43.2 | 37.0 | 50.1 |
| Headroom at code +15 (mV) | headroom_top_trim | 50 at ss | 110.2 | 92.8 | 88.1 |
| Headroom at code 0 (mV) | headroom | 50 | 97.2 | 81.6 | 85.7 |

The top code raises the array's current by about 15 %, but at ss the least margin rises from 81.6 to 92.8 mV: it stays on an array unit, and the bit lines, which the vbl generator sets from copies of the same current, rise with the overdrive. The vbc generator's PMOS cascode loses 64 mV at ss (265 to 202 mV past vdsat). The trim's own output mirror keeps 613 mV and the top device of each source stack 116 mV past vdsat at ss, against 730 and 567 mV at code 0, where the sources run into avdd. The figures come from `signoff sim signoff/tubsteer.toml trim headroom_top_trim trim_step headroom` at tt, ss and ff on the schematic blocks with the extracted array.

The stacks' gates add to the capacitance of vbn, so start-up and the return of the reference take 0.3 to 0.5 us longer with the block in place at code 0. The startup bench reads 11.80, 10.39 and 13.43 us to 0.2 mV after power-up and 9.25, 7.80 and 11.00 us after the return at tt, ss and ff, against 11.30, 9.93, 12.90 and 8.89, 7.49, 10.60 us without the block (README results), and 41.7, 34.7 and 52.3 uA 10 us and 2.91, 2.41 and 3.70 uA 100 us after the removal. The loop bench injects at the core's tie and holds no trim block.

## Results

Every figure below is from the schematic netlists, with the array not yet extracted, at commit 71f18cb, before the bit-line cascodes; the bounds of the rows were set from these runs. The loop and start-up figures of the present circuit, on the extracted array, are in the README's results (CI run of commit 6cc0281): phase margin 85.6 to 86.9 degrees, start-up 9.8 to 12.4 us, recovery 7.3 to 10.2 us, all within the same bounds. With the replica vbc generator, the unit copy and the decoupling in the switch cells (schematic array of the segmented core, on sources that were not committed as they were run), the loop reads a phase margin of 86.4, 85.1 and 87.1 degrees and a unity-gain frequency of 0.945, 0.923 and 0.956 times gm/(2 pi C) at tt, ss and ff, start-up takes 11.0, 9.6 and 12.6 us, recovery 8.7, 7.3 and 10.4 us, and the output current 100 us after the removal is 2.60, 2.18 and 3.31 uA, all within the bounds below. Each corner's column comes from two runs, `signoff sim signoff/tubsteer.toml loop --corner CORNER` and `signoff sim signoff/tubsteer.toml startup --corner CORNER`. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 125 C).

| Figure | Row | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Phase margin (deg) | bias_phase_margin | 60 or more | 88.82 | 88.60 | 88.92 |
| Unity-gain frequency (kHz) | | | 170.4 | 200.4 | 144.0 |
| Replica gm (uS) | | | 254.5 | 303.7 | 211.8 |
| vbn node C (pF) | | | 233.4 | 236.4 | 229.9 |
| Unity-gain frequency over gm/(2 pi C) | bias_unity_gain | 0.5 to 2 | 0.982 | 0.980 | 0.982 |
| Final vbn (V) | | | 0.8311 | 0.8579 | 0.8021 |
| Start-up to 0.2 mV (us) | bias_startup | 15 or less | 9.64 | 8.89 | 10.47 |
| Output current 10 us after removal (uA) | bias_off_current_10us | 90 or less | 38.64 | 32.65 | 48.07 |
| Output current 100 us after removal (uA) | bias_off_current_100us | 4.5 or less | 2.584 | 2.199 | 3.304 |
| Recovery to 0.2 mV (us) | bias_recovery | 12 or less | 6.62 | 4.61 | 8.32 |
| CPU time of the loop run (s) | | | 9.6 | 11.3 | 10.8 |
| CPU time of the start-up run (s) | | | 23.2 | 23.6 | 25.7 |

CPU times are user plus system time of the whole `signoff sim` command, parsing and post-processing included. At ss and ff the operating point converges through ngspice's dynamic gmin stepping, which completes and is noted in the log. During start-up vbn overshoots its final value by 30 to 47 mV near 4.7 us, because vbc comes up only as the copy of I_REF in the vbc generator does, and the replica cascode holds the replica current back until then.

## Bounds of the start-up rows

The bounds are calculated from the operating point, gm and C of each corner, and not from the start-up figures. The replica is taken as square-law above threshold, with the overdrive Vov = 2 I_REF / gm and the time constant tau = C / gm.

### Start-up

Below threshold the replica takes no current, so I_REF charges the node at I_REF / C up to about vbn - Vov. The 1 us ramp delivers half the charge that the full current would deliver in that time, which is worth 0.5 us. Above threshold the square-law approach is a tanh whose tail falls as 2 Vov exp(-t / tau), so it comes within 0.2 mV after tau ln(2 Vov / 0.2 mV).

    t_settle = 0.5 us + C (vbn - Vov) / I_REF + tau ln(2 Vov / 0.2 mV)

### Off current

Once the replica is in weak inversion its current is exponential in vbn with slope 1 / (n Vt), and C dvbn/dt = -I gives I(t) = C n Vt / (t - t1 + C n Vt / I_w), which does not depend on the device's scale current. I_w = I_REF (2 n Vt / Vov)^2 is the current at the edge of weak inversion, where the overdrive is 2 n Vt. t1 is the time that vbn takes to fall from the operating point to that edge, (C Vov / I_REF)(Vov / (2 n Vt) - 1) under the square law. The array sees the same gate voltage with 1023/32 times the replica's width, so the output current is bounded by

    I_out(t) <= (1023 / 32) C n Vt / (t - t1)

with n = 1.5 and Vt = kT/q at the corner's temperature. C is the strong-inversion value, larger than the gate capacitance in weak inversion, which keeps the bound on the safe side. Read as (1023 / 32) C n Vt / t with that C, the runs' currents at 100 us give n from 1.31 to 1.45. The plain C n Vt / t without t1 reads 38 uA at ff and 10 us, below the 48 uA of the run, because about the first 5 us of the decay are spent in strong inversion.

### Recovery

When I_REF returns 101 us after the removal, the replica carries I_r = C n Vt / (101 us - t1), about 0.1 uA, so vbn lies delta = n Vt (ln(I_w / I_r) - 2) below threshold. vbn slews over delta and then follows the same tail as at start-up.

    t_recover = C delta / I_REF + tau ln(2 Vov / 0.2 mV)

### Bounds

| Quantity | tt | ss | ff |
|---|---|---|---|
| Vov (V) | 0.307 | 0.258 | 0.369 |
| tau (us) | 0.917 | 0.778 | 1.085 |
| Tail to 0.2 mV (us) | 7.36 | 6.11 | 8.91 |
| Slew from 0 V to threshold (us) | 3.13 | 3.63 | 2.54 |
| t_settle (us) | 10.99 | 10.24 | 11.96 |
| Vt (mV) | 25.86 | 20.09 | 34.31 |
| t1 (us) | 5.43 | 5.09 | 5.62 |
| I_out bound at 10 us (uA) | 63.3 | 46.4 | 86.3 |
| I_out bound at 100 us (uA) | 3.06 | 2.40 | 4.01 |
| delta (mV) | 49.3 | 41.0 | 61.7 |
| t_recover (us) | 7.66 | 6.36 | 9.28 |

| Row | Bound | Basis |
|---|---|---|
| bias_startup | 15 us | t_settle at ff (11.96 us) plus 25 % |
| bias_recovery | 12 us | t_recover at ff (9.28 us) plus 25 % |
| bias_off_current_10us | 90 uA | bound at ff (86.3 uA), rounded up |
| bias_off_current_100us | 4.5 uA | bound at ff (4.01 uA), rounded up |

The 25 % on the two settling rows covers what the calculation leaves out. The vbc generator starts late and makes vbn overshoot at start-up, and the runs leave vbn about 40 mV further below its final value at the return of I_REF than Vov + delta, which adds about 0.25 us of slew. The off-current bounds are upper bounds already, so they are only rounded up.

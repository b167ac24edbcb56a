Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand and in short Python models. A second review of the plan added S1 and S2, a review of the array layout, bias loop, run time and band sections added R10 to R15, a review of the bit-line cascodes, the CRR timing, the segmented MSBs with their decoder and the full-scale trim added R16 to R22, and a review of the built bit-line cascode design, its model and its datasheet added R23 to R31. C1 is the measurement on the extracted array that started that last revision. Each row gives the failing case, its severity, the fix and the test or run that covers it. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tone record of 128 sine periods resampled at 175 MS/s folds the 2fs - f0 image to 19.53 MHz, so an ideal DAC reads 30.2 dB, and the run takes hours.
     - serious
     - 4 warm-up clocks and 128 analysed clocks holding 7 tone cycles, tone in bin 7, first Nyquist zone only.
     - ``test_sfdr_of_ideal_staircase_with_output_pole`` (an ideal held record with a 0.23 ns pole reads 70.23 dB); the tone bench.
   * - R2
     - A single level-sensitive latch with data changing at the falling edge splits a 511 to 512 capture and holds the output 125 mV off for 5 ns.
     - serious
     - Each latch block holds a master latch ahead of the rise/fall-time latch, so data is taken at the rising edge. Bench data changes 1 ns after the rising edge.
     - The function bench; the latch bench, whose second and third latches take data changing 1 ns before the rising edge and at the falling edge (``setup_ok``).
   * - R3
     - The glitch budget added to exactly 5 pV s at 100 ohm, and reaches 5.8 pV s with the ss load and the 1-LSB step.
     - serious
     - Glitch budgeted at ss with 112 ohm, 3.4 pV s in all, bit-9 skew 8 ps or less.
     - The midscale bench at every corner.
   * - R4
     - A CRR lift sized to the cascode's off level leaves a subthreshold tail of about 2 LSB at 8 ns over 1023 units.
     - serious
     - The PMOS capacitor is sized at ff and 125 C so that all off units leak under 0.25 LSB 8 ns after turn-off, then checked at ss.
     - The switch-cell bench (row ``switch_off_current``) at every corner; the function bench stepping 0 to 1023 and back.
   * - R5
     - A function error taken against the nominal LSB reads 50 to 60 LSB on a working DAC at ss and ff, where the load is 112 and 90 ohm.
     - moderate
     - The function error uses the endpoint line of held codes 0 and 1023 of the same run.
     - ``test_function_error_ignores_gain_and_offset`` (12 % gain error reads 0 LSB) and ``test_function_error_finds_code_two_lsb_off``.
   * - R6
     - vbn settles with a 1.4 us time constant; a failed operating point becomes a transient one, and a 2.5 mV start error costs the tone about 10 dB.
     - moderate
     - Every transient runs op first and a failed op voids the run. The tone run fails when vbn drifts more than 0.2 mV over the analysed clocks.
     - The tone bench's vbn check; ``test_vbn_ramp_fails_check``.
   * - R7
     - With com at 0.4 V, switch gates crossing mid-swing leave both switches off for about 52 ps at ss, 3.6 pV s of glitch.
     - serious
     - The switch gates cross at 75 % of dvdd or higher.
     - The latch bench (row ``switch_gate_crossing``, loaded by a bit-9 switch cell) at every corner; the midscale bench.
   * - R8
     - The run-time estimate was low by half, and reltol = 1e-3 resolves a 1.7 V output only to 1.7 mV, seven LSBs.
     - moderate
     - Tone tolerances set by a convergence check, one tone run timed before the record was fixed, faults aimed at short rows.
     - The convergence check and the CPU minutes by bench in the run-time notes; CI's own duration.
   * - R9
     - The SFDR budget held only output impedance. A midscale transition impulse of G gives odd harmonics of 4 G f0, so bit 9 late by 40 ps reads 61.5 dB.
     - serious
     - SFDR budgeted against the 70.2 dB ideal record with a net impulse of 2.5 pV s or less.
     - ``test_sfdr_with_late_msb`` (40 ps reads 61.5 dB, 20 ps 67.5 dB); the tone and midscale benches.
   * - S1
     - Resampling at 32 points a clock counts a short transition impulse at 0.5 to 1.9 times its area at ss and ff, depending only on where it falls between samples, so a spur can read 6 dB low and a DAC below 60 dB can pass.
     - serious
     - SFDR is computed from the exact integral of the piecewise-linear waveform between the simulator's own time points, with no resampling.
     - ``test_sfdr_of_transition_impulses_does_not_depend_on_their_phase`` (a train of 5 pV s impulses moved across a 312 ps interval reads within 0.05 dB, where 32-point resampling of the same records spreads by more than 1 dB); ``test_sfdr_is_exact_on_a_coarse_record``.
   * - S2
     - The static bench simulates the schematic array, so DNL and INL can pass without the layout's rail drop, which moves bit 9 by about 1 LSB per 0.3 mV of source voltage.
     - serious
     - The extraction holds capacitance only, so no simulation sees the drop. The vss mesh is sized by hand from the drawn geometry so that every bit stays below 0.05 LSB (R14), and the static rows run on the extracted array.
     - The hand calculation of the vss drop in the array layout notes; the static rows on the extracted netlist.
   * - R10
     - Counted run by run, the sign-off came to about 225 CPU minutes, over the 200 that fit 30 minutes on 8 cores and CI's 120 minutes on 2, and the full static sweep needs about 63 Newton iterations a code at ss.
     - serious
     - The static rows take each sample's levels by superposition of code 0 and the single bits, with codes 1023 and 511 as checks that the bits add. ``make static`` keeps the full 1024-code sweep, and ``make static-agreement`` compares the two. Band tones are a make target outside CI.
     - Row ``static_additivity`` (0.05 LSB) on every static sample; the agreement table and the CPU minutes by bench in the run-time notes.
   * - R11
     - A loop broken at the tie between the iref node and vbn leaves the iref side with 20 fF instead of the array gates, so the bench would print 15 to 30 degrees for a stable loop.
     - moderate
     - Tian's injection at the tie, which keeps the loads of both sides. The tie wire sits at the level above the bias block so that the bench can open it there.
     - The loop bench, rows ``bias_phase_margin`` (60 degrees) and ``bias_unity_gain`` (within a factor of two of gm/(2 pi C)) at every corner.
   * - R12
     - With the reference removed, the output current falls only as C n Vt / t and never settles, so a time to 0.1 % or a current with the reference removed depends only on when it is read.
     - moderate
     - vbn is timed to 0.2 mV at start-up and after the reference returns, and the output current is read 10 us and 100 us after the reference is removed, each against a stated bound.
     - The start-up bench and its rows at every corner; the bounds are derived in the bias notes.
   * - R13
     - An ideal held record reads 69.4 dB at bin 37, so the sinc droop would show as the DAC's own loss and hide the CRR gain.
     - moderate
     - The band target prints the ideal record's SFDR beside each bin and the largest error spur after subtracting the fitted ideal record, and takes the CRR gain from the error spurs.
     - ``test_error_spur_of_ideal_held_record`` (below -150 dBc) and ``test_error_spur_of_msb_20ps_late_at_bin_37`` (-64.8 dBc in bin 57); ``make band`` on the transistors and on the model at every corner, with the model's 1024-clock record at 29.0 MHz, recorded in the band notes.
   * - R14
     - Capacitance is open at DC, and LVS merges parallel units within 1 %, so a bit-9 unit wired to b8 passes LVS and costs about 2 LSB of DNL.
     - moderate
     - A bit-weight row on the extracted array in the array configuration, the static rows on the extracted netlist, the vss drop calculated by hand per bit in LSB, and a planted layout fault that wires a bit-9 unit to b8.
     - Row ``bit_weights`` of the array configuration; the planted fault ``array_bit9_unit_on_b8``; the vss drop calculation.
   * - R15
     - Drain tracks along the 700 um rows collect about 2.6 pF on bit 9 against a 1 pF budget.
     - moderate
     - One metal-2 track a net a column along the 140 um side, each ending at a metal-3 trunk at the array edge.
     - The bit-line capacitance of the extracted netlist in the array layout notes; the midscale and tone rows on the extracted array.
   * - C1
     - On the extracted array the small bit lines carry far more capacitance per unit current than bit 9 (about 19 fF a unit on b3, 12 on b5, 9 on b6, 6 on b7 and 1.7 on b9, against about 1 fF estimated). The bit line is node com, whose level follows the output that conducts, so every transition recharges it from the side that turns on. The switching instant of bits 3 to 8 then moves by 17 to 43 ps with the direction of the transition times the output imbalance, and the third harmonic holds SFDR at 64.96 dB at 5.47 MHz at tt.
     - serious
     - Each bit gets a bit-line cascode (gate vbl) at the switch-cell end of its bit line, so com is local to the switch cell and its capacitance per unit current is within 30 % over bits 3 to 9. The bias holds the bit line at Vov(CS) + 0.1 V, and the replica gets its own bit-line cascode.
     - Rows headroom (least margin 90.1 mV, at ff) and com_capacitance_spread (at most 0.075) of the headroom bench; the model bench's direction-times-imbalance term, 7.9 to 11.3 ps for bits 3 to 8 at tt; the tone at 5.47 MHz (69.59 dB or more at every corner) and the band-edge row sfdr_band_edge (69.85 dB at tt). All from the CI run of commit 6cc0281.
   * - R16
     - With the decoder simulated as transistors in every whole-DAC bench, the DAC holds 2860 to 3270 transistors, 1.9 to 2.1 times the present 1525. A tone run then takes 17 to 28 CPU minutes, and the sign-off needs 205 to 310 CPU minutes against 200, or 155 minutes on a 2-core CI that allows 120.
     - serious
     - The extracted decoder is simulated in the function bench at every corner, in the midscale bench and in the reset case. Tone, tone_nocrr and the model's step record drive the 21 latch inputs from sources through 1 kohm with 150 ps edges and state so. One segmented tone run is timed before the bench list is fixed.
     - The function bench (every corner, its reset case included), function_duty45, midscale and midscale_duty45 run the top level with the extracted decoder. Tone, tone_nocrr, the band tones, the packaged-supply tone and the model's step record drive the 21 latch inputs from sources through 1 kohm with 150 ps edges, as the README says. One segmented tone was timed before the bench list was fixed (7.4 CPU minutes at tt, run-time notes). The CPU minutes by bench of the CI run of commit 20a82c8 are in the run-time notes.
   * - R17
     - Behind the decoder the switches move after the falling edge of clk, while settling, glitch and the function samples are still timed from the rising edge. Settling at ss reads 7.57 ns with a 50 % duty cycle and 8.07 ns, over the 8 ns limit, with the clock 55 % high, and the 1-LSB step before the switches move adds 1.58 pV s of glitch instead of 0.24.
     - moderate
     - Settling, glitch and the samples are measured from the launching (falling) edge, and the latency is a figure of its own. The function and midscale benches also run a 45/55 clock at ss.
     - ``midscale`` and ``function`` measure from the launching (falling) edge, and the midscale bench prints the latency from the rising edge (row ``latency``). ``function_duty45``, ``settling_duty45`` and ``glitch_duty45`` run clk 45 % high at ss. ``test_settling_counts_from_the_launching_edge``, ``test_launching_edge_is_the_falling_edge_of_clk`` and ``test_stimulus_drives_each_code_at_its_launching_edge``.
   * - R18
     - With com near 0.55 V at ss and -40 C, the switch threshold with body effect is about 0.73 V, so a switch conducts only above 1.28 V, 79 % of dvdd. A latch crossing at 0.76 of dvdd passes the 0.75 bound with both switches nearly off, and a com node of 45 fF then falls by about 1.7 mV/ps.
     - moderate
     - The crossing bound becomes (com + Vth(SW)) / dvdd + 0.05 at every corner, about 0.85 at ss, with com and the threshold taken from the operating point.
     - Row ``switch_gate_crossing`` holds the latch bench's crossing less (com + Vth(SW)) / dvdd + 0.05, both taken from the operating point, at 0 or more at every corner.
   * - R19
     - At the top trim code the array's overdrive rises by 18.7 mV and vbc by about 26 mV at ss, to 1.476 V. That leaves 0.144 V below avdd where the vbc generator needs 0.15 V, or 0.140 V if the trim is a replica ratio (+17.6 %).
     - moderate
     - The headroom operating point runs at the top trim code, and the stack keeps 50 mV beyond every Vdsat there. A wider CAS lowers its Vgs by about 19 mV for each doubling of its width.
     - Row ``headroom_top_trim`` runs the headroom bench at trim code +15 at ss: 92.8 mV, more than the 81.6 mV at code 0, because the trim acts on the current into the replica and the bit lines rise with the overdrive (the CI run of commit 20a82c8; bias notes).
   * - R20
     - With rst_n low and clk held, as while a host PLL locks, the 21 rise/fall-time latches keep their power-up states, and the output can sit anywhere up to full scale instead of at midscale.
     - moderate
     - clk must run for at least one period during reset, which the datasheet states. A whole-DAC reset case shows code 512.
     - Row ``reset_code``: the function bench holds rst_n low for two periods with clk running and d at 1023, and the output reads code 512 within 0.006 LSB at every corner on the top level with the extracted decoder (the CI run of commit 20a82c8). The datasheet states that clk must run during reset. The decoder's reset test in Icarus fails on any unknown output (row ``decoder_unknown_outputs``).
   * - R21
     - The kit's sky130_fd_sc_hd cell netlists carry no ad, as, pd or ps, so a decoder simulated as its gate netlist over them breaks the junction-area rule, and its clock-to-output time reads optimistic by an estimated 0.3 to 0.5 ns at ff.
     - moderate
     - The benches simulate the decoder's routed layout extracted with its cells, capacitance only.
     - ``[[cell]]`` tubsteer_decoder in ``signoff/tubsteer.toml`` takes the flow's routed GDS, and signoff extracts it with its cells (capacitance only, 840 transistors, LVS against the routed gate netlist) for the function, midscale and reset benches.
   * - R22
     - Behind the thermometer decoder a unary source switches alone only between codes 64k and 64(k + 1), so timing each bit next to codes 0 and 1023 measures the model's imbalance coefficient for the first and last unary sources only.
     - moderate
     - The 15 identical unary cells share one coefficient, fitted over their 15 levels.
     - The model's unary sources share one imbalance slope fitted over their 30 lone steps (model notes); the model's error spurs against the transistors' at bins 7 and 37 (goal rows), and ``make band`` at tt, ss and ff.
   * - R23
     - The gate-load dummies equal bit 9's gate charge, not its switching instant: a dummy inverts near 0.7 V and a switch near 1.36 V, so at ss the gates of bits 0 to 6 cross the switch threshold 5 to 19 ps after bit 9's when rising and 3 to 9 ps before it when falling.
     - serious
     - One switch pair and CRR inverter pair, the unary cell's, in all 21 cells of the segmented core; only the cascodes, the CRR capacitor and the decoupling scale with weight; no dummies and no per-weight table.
     - Row ``bit_skew`` on every cell against unary cell t7, from the whole-DAC midscale bench at every corner. It is missed (``signoff/pending``): the gates cross within 2 ps of each other, but the binary cells' charge arrives up to 621 ps after t7's (failure notes, three attempts judged at the half-crossing).
   * - R24
     - The CRR lift is 0.69 V in bit 0, 0.33 V in bit 3 and 0.44 V in bits 5 to 9 at ss, and vbc dips 4.2 to 4.6 mV on every major transition, a plausible cause of the CRR capacitors' cost of 1 to 6 dB in the band's error spur.
     - serious
     - The CRR capacitor is sized to its cell's X-node capacitance; vbc and vbl are decoupled in every switch cell; the capacitor's size is taken from the error spur at 24.2 and 28.9 MHz for 0, 0.5, 1 and 2 times that size.
     - Rows ``crr_lift_match`` (switch_cell), ``vbc_dip`` and ``vbl_dip`` (midscale) at every corner; ``make crr-sweep`` (CRR sweep notes).
   * - R25
     - The per-weight stretch table gives inverter lengths of 0.1528 and 0.175 um, off the 5 nm grid, lengthens only the lift PMOS at weights 32 and 64, and leaves bits 0 to 2 moving by up to 56 ps between corners.
     - moderate
     - Removed with R23; every length and width is rounded onto the 5 nm grid in the cell's parameters.
     - The switch cell netlist (``cells/tubsteer_switch.spice``). A drawn switch row, whose LVS would hold it, is not built yet.
   * - R26
     - The bias copies eight units with one 17.6/18 um device, which carries 11 to 20 % more than eight units, so the vbc step read 179 mV at ss and followed only poly resistance and a width ratio; several comments disagreed with the ss operating point.
     - moderate
     - Copies of the unit are built of unit instances; vbc comes from a replica of the unary stack (diode cascode, switch, the bit-line cascode's drop and a copy of the vbl generator's triode device); the device comments come from the headroom bench at ss and ff.
     - Row ``headroom`` at every corner, and at the six crossings by ``make crossings``; bias notes.
   * - R27
     - The CRR edge rows judge bit 9 alone in a switch-cell bench with PWL gates, while in the whole DAC at ss bit 9 leads by 136 to 139 ps and bit 5's replacement trails its switch threshold by 5 ps; process and temperature are paired one way only.
     - moderate
     - Every cell's replacement lead and lift lag come from the whole-DAC midscale bench at every corner; the crossings add slow-hot and fast-cold.
     - Rows ``crr_replace_lead`` and ``crr_lift_lag`` on the worst of the 21 cells; ``make crossings`` at ss_hot_low_supply and ff_cold_high_supply (crossing notes).
   * - R28
     - The model's timing is fitted on each cell's metered output current, which carries the charge of that cell's own output capacitance, so the model gave bit 9 a lag of 15.8 ps that the transistors do not have and read 61.40 dB at 47.7 MHz against 65.92.
     - serious
     - Each cell's timing is fitted on its cascodes' channel currents, with the whole output node as the load.
     - The model bench (model notes); ``make band`` at tt, ss and ff (band notes).
   * - R29
     - Agreement was judged on SFDR at 5.47 MHz, where quantization sets both figures; the model's error spur there was -71.7 dBc against -75.6, and at 28.9 MHz it lay in bin 57 against the transistors' bin 17.
     - moderate
     - The model's error spurs at bins 7 and 37 at tt lie within 3 dB of the transistors' and in the same bin.
     - Goal rows ``model_spur_error_bin7_db``, ``model_spur_bin7_offset``, ``model_spur_error_bin37_db`` and ``model_spur_bin37_offset``.
   * - R30
     - The datasheet's power maximum is the tt figure, its SNR is thermal noise alone, some extracted figures are labelled schematic, and a yield run on uncommitted sources is shown as a commit's.
     - serious
     - Min/typ/max over the corners with the worst data pattern, SNR with quantization, a source for every figure, figures only from committed sources.
     - ``make datasheet`` reads one sign-off run: power over the corners with the tone (row ``power_corners``) and with every source and decoder register toggling (row ``power_toggle``), SNR from the tone record with quantization and named as having no thermal noise, a source for every figure by bench (``test_every_row_has_a_source``), and band notes of uncommitted sources refused (``test_band_notes_of_uncommitted_sources_are_refused``). The thermal-noise estimate and yield were not rerun on the segmented core (``signoff/pending``).
   * - R31
     - The common-mode step on the midscale transition is documented at 5.7 mV and measures 10.9 mV; the datasheet lacks absolute maximum ratings, input capacitance, output impedance, PSRR, a timing diagram and the power-up order, and gives the compliance sweep's top as a limit.
     - moderate
     - A common-mode row at every corner, AC runs for input capacitance, output impedance and PSRR, a supply bench with a package, compliance stated as no limit found.
     - Row ``common_mode_excursion`` at every corner (1.2 to 2.2 mV, the CI run of commit 20a82c8), which the application notes quote; the AC benches ``ac_midscale`` and ``ac_fullscale`` give PSRR, input capacitance of clk and the core's latch inputs, and output impedance; the ``supply`` bench and row ``supply_sfdr``; the datasheet's ratings, timing diagram and power-up order. Compliance is not in the datasheet, because make characterise was not rerun; the input capacitance of d, rst_n and the trim pins is not measured (``signoff/pending``).

# Real-number model

The model (`model/tubsteer.sv`, module `tubsteer_model`) is real-number SystemVerilog for Icarus (`iverilog -g2012`). It stands for the whole DAC with its two output loads: clock and data words in, the voltages of outp and outn out. Every parameter is measured on the transistors at the corner by the model bench, and none is fitted to the tone.

## Equations

Bit k carries the current I_k. When the clock edge captures a new value of d_k, the bit's share s_k of its current on outp starts to move after the delay t_k and follows

    s_k(t) = s_new + (s_old - s_new) exp(-(t - t_edge - t_k) / tau)

with tau = tau_rise,k when the bit turns on and tau_fall,k when it turns off. outp carries I_k s_k and outn carries I_k (1 - s_k), so a bit steers its current without a common-mode glitch. Both time constants move with the output difference over the transition,

    tau_rise,k = tau_rise0,k + a_rise,k v_mid,    tau_fall,k = tau_fall0,k + a_fall,k v_mid,

where v_mid is the mean of v(outn) - v(outp) at the edge and at the settled level of the new code. A switch cell steers into outputs that stand up to 250 mV apart at the ends of the code range, and its transition takes longer into the side that sits lower.

Each output node is the load and the array's output conductance, which grows with the current on that side:

    C dv/dt = (V_avdd - v)/R - i(t) - g(t) (v - v_ref),    g(t) = sum_k g_k i_k(t) / I_k

with R = 100 ohm, C = 2 pF and v_ref the midscale output level, V_avdd - 62.5 mV. The bit currents are evaluated in closed form, so the timing of a transition inside a step is exact, and the node equation is integrated in 10 ps steps with the current taken as linear over each step. Between the settling of the last transition and the next clock edge nothing moves, and the model waits for the edge. A tone record of 132 clocks takes about 4 s of CPU.

## Parameters

| Parameter | Per | Measured by |
|---|---|---|
| I_k | bit | DC operating point of bias, extracted array and switch cells with every gate on one side and both outputs held at v_ref, both sides averaged (`benches/model_currents.sp`) |
| g_k | bit | the same with the held output moved 62.5 mV either side of v_ref |
| t_k, tau_rise0,k, tau_fall0,k, a_rise,k, a_fall,k | bit | transient of the whole DAC with a 0 V source in series with each output of each switch cell: each bit alone turns on and off from code 0, then off and on from code 1023 (`benches/model_steps.sp`) |
| polarity of I_k | bit | the side that gains the bit's current when d_k turns on, in the same transient |
| unit currents | unit | the DC run above, read from each of the 1023 array units (for `make yield`) |

From each transition the bench takes the bit's differential current (outp side less outn side) over the clock after the edge, normalised from 0 to 1. Its area of 1 - r is the charge that the transition moves late and equals delay plus time constant for an exponential; its 50 % time equals delay plus tau ln 2. The delay is the earliest that the four transitions give, and each time constant is the transition's area less that delay, so the model moves exactly the charge that the transistors move in each transition. The time constants at the two ends of the code range give the slopes against v_mid.

## Model bench

`benches/model.py` is one command bench of `signoff/tubsteer.toml`. It lists bias, array, switch cell, latch, input buffer and clock driver in its cells, writes its decks with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array is the extracted layout and the other blocks are schematic, runs the two decks, writes `parameters.txt`, compiles the model and plays the specification's tone (bin 7 of the 128-clock record). It prints `model.sfdr_db`, measured by the same code as the tone bench, and fails on any failed simulation, unreadable record or missing parameter. The model reads its parameter file and stops on a missing or unknown name or on a time constant that would turn negative over the output swing.

| Mode | Bench | Purpose |
|---|---|---|
| `python3 benches/model.py` | model | rows model_sfdr_tt, model_sfdr and goal model_sfdr_error_db |
| `python3 benches/model.py units` | model_units | the DC run alone, for the unit currents of a mismatch sample (`make yield`) |
| `python3 benches/model.py band`, `band_nocrr` | model_band, model_band_nocrr | the band tones and a 1024-clock record at 29.0 MHz, with the timing of the DAC with or without its CRR capacitors (`make band`) |

The planted fault `tests/faults/dp9_wire_load_unit_slip.patch` types the wire load on dp9 as 3.6 pF instead of 3.6 fF. The model bench measures bit 9 switching late from the transient, and the model's SFDR at tt falls to 41.2 dB, so the row model_sfdr_tt fails.

## Agreement

In the clean-clone CI runs of commits 5b8203e and 23656cc, which read the same the model read these figures, against the tone bench on the transistors in the same run:

| Corner | Model SFDR (dB) | Transistor SFDR (dB) | Difference (dB) | Model DNL, no mismatch (LSB) | Model INL, no mismatch (LSB) |
|---|---|---|---|---|---|
| tt | 67.83 | 64.96 | 2.87 | 0.018 | 0.012 |
| ss | 66.78 | 64.81 | 1.97 | 0.006 | 0.005 |
| ff | 66.26 | 64.52 | 1.74 | 0.006 | 0.007 |

The goal model_sfdr_error_db (3 dB at tt) is met with 0.13 dB to spare. The model bench takes about 5 minutes a corner on a lightly loaded machine, almost all of it the 445 ns transient of the whole DAC. Across the band the model and the transistors differ by more than at 5.47 MHz (band notes), and over 300 mismatch seeds the model's DNL and INL agree with the static rows as the yield notes show.

## What the model leaves out

The model takes each bit's timing with that bit switching alone. In the tone many bits switch at the same edge. A regression of the charge error of every clock of the tone record on each bit's change, on the step size and on the step size times the distance from midscale shows the same code-dependent term in the transistors and in the model (-43 and -45 LSB ps per LSB of step), but the middle bits (3 to 7) of the transistors move their charge 20 to 40 ps later than the model's, relative to bit 9. That skew raises the transistors' third harmonic, so the model's SFDR reads 2 to 3 dB high (tone at tt and the model's tone record at tt, sources of commit 71ad421 with the timing fit of the table above). A transient in which the bits switch together (the model's timing deck with the codes 0, 511, 512, 511, 1023, 0, 512, 511, run as a plain ngspice deck with the sign-off's settings at tt) shows every bit's charge 5 to 20 ps later than the model's when the other bits switch the same way, and 15 to 30 ps earlier when bit 9 switches the other way. A term per bit for the weight that switches with it in the same and in the opposite direction, measured in such a transient, is the next step. The model also has no noise, no supply or reference dependence and no disturbance of vbn or vbc shared between bits.

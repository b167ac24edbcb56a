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

with R = 100 ohm, C = 2 pF and v_ref the midscale output level, V_avdd - 62.5 mV. The bit currents are evaluated in closed form, so the timing of a transition inside a step is exact, and the node equation is integrated in 10 ps steps with the current taken as linear over each step. Between the settling of the last transition and the next clock edge nothing moves, and the model waits for the edge. A tone record of 132 clocks takes about 4 s.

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

The planted fault `tests/faults/dp9_wire_load_unit_slip.patch` types the wire load on dp9 as 3.6 pF instead of 3.6 fF. The model bench measures bit 9 switching late from the transient, and the model's SFDR at tt falls to 41.2 dB (model bench at tt on the fault, sources of commit 71ad421), so the row model_sfdr_tt fails.

## What the model leaves out

The model takes each bit's timing with that bit switching alone. In the tone many bits switch at the same edge. A regression of the charge error of every clock of the tone record on each bit's change, on the step size and on the step size times the distance from midscale shows the same code-dependent term in the transistors and in the model (-43 and -45 LSB ps per LSB of step), but the middle bits (3 to 7) of the transistors move their charge 20 to 40 ps later than the model's, and bit 9 about 25 ps later. That skew raises the transistors' third harmonic, so the model's SFDR reads about 2 to 3 dB high (tone and model at tt, sources of commit 71ad421). The model has no noise, no supply or reference dependence, and no vbn or vbc disturbance shared between bits.

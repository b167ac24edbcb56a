# Application notes

These notes belong with the datasheet. Each figure names the run that made it.

## Common-mode step at the midscale transition

Each 511 to 512 transition also moves both outputs together. In the midscale bench at tt, with the extracted array, (outp + outn) / 2 rises by 5.7 mV about 0.45 ns after the clock edge and stays above half of that for about 0.1 ns, at every one of the three major transitions of the record (`signoff sim signoff/tubsteer.toml midscale --corner tt`, commit 094b6e6, figure common_mode_mv). The same run on the schematic array read 6.9 mV (commit 8046ce5). Both loads carry less current together for that moment, about 57 uA at 100 ohm; which part of the switching charge causes it has not been analysed. A differential receiver rejects the step. A single-ended receiver, or a transformer with poor common-mode rejection, sees it as a train of short pulses at the clock rate whenever the code crosses midscale.

The midscale bench prints this figure at every corner of the sign-off, but no row of the specification bounds it.

## Loss of the reference current

With the reference current removed, the output current does not stop at once. vbn decays through the replica in weak inversion, so the full-scale current falls roughly as C n Vt / t, and reads about 40 uA 10 us after the removal and 3 uA 100 us after it. The bias notes derive the bounds of these figures and give them at every corner.

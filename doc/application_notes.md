# Application notes

These notes belong with the datasheet. Each figure names the run that made it.

## Common-mode step at the midscale transition

Each 511 to 512 transition also moves both outputs together, by 1.54 mV at tt and by 1.16 to 2.20 mV over tt, ss and ff (datasheet, row common-mode excursion, the midscale bench in the CI run of commit 1a62891, with the decoder and the array extracted from their layouts, capacitance only, and the other blocks schematic), about 15 uA in both loads of 100 ohm at tt. Which part of the switching charge causes it has not been analysed. A differential receiver rejects the step. A single-ended receiver, or a transformer with poor common-mode rejection, sees it as a train of short pulses at the clock rate whenever the code crosses midscale.

The midscale bench prints this figure at every corner of the sign-off, but no row of the specification bounds it.

## Loss of the reference current

With the reference current removed, the output current does not stop at once. vbn decays through the replica in weak inversion, so the full-scale current falls roughly as C n Vt / t, and reads about 40 uA 10 us after the removal and 3 uA 100 us after it. The bias notes derive the bounds of these figures and give them at every corner.

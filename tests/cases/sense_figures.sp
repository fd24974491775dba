sense_figures: known answers for the figures of the sense benches
* The test writes the inputs and appends the bench's own figure section, which ends the deck.
V1 a 0 1
R1 a 0 1k
.control
{inputs}

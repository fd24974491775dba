powerup_figures: known answers for the figures of the power-up bench
* The test writes the waveforms and appends the bench's own figure section, which ends the deck.
V1 a 0 1
R1 a 0 1k
.control
op
setplot new
{inputs}

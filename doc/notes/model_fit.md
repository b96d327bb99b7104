# Model bench fit

The model bench (`python3 -m upmix.model`) fits the Verilog-A model to
block sweeps of the transistors in the same run. Four failures met at tt on
the extracted core while it was built are recorded here with their fixes.

## Two-tone products under a floor
The first transistor two-tone run for the fit put its tones at 90 and
110 MHz over a 100 ns window and refused its products: -80.3 and -78.6 dBm
against a floor of -82.1 dBm. The floor rose towards the LO, from -85.6 dBm
at 1.92 GHz to -75.9 dBm at 1.84 GHz. Each IF tone that starts as a sine
leaves an offset of about 1/(2 pi f tau) of its amplitude on the 1 nF board
coupling (tau = 100 ohm x 1 nF = 100 ns). The offset decays through the
window and the core turns it into LO, whose skirt fills the product bins.

Starting the IF tones at 90 degrees moved the whole swing onto the coupling
at the operating point and made it far worse (-40 dBm at 1.84 GHz). Starting
the upper tone in antiphase makes the two offsets nearly cancel, and the
floor fell to -100 dBm or lower with the products at -76.0 and -76.6 dBm.
`benches/model/twotone_fit.sp` starts the 110 MHz tones at 180 degrees.

## LO feedthrough of the model
The first model run gave -78.4 dBm of LO at the RF port against -50.0 dBm on
the transistors, although the fitted feedthrough alone gave -50.0 dBm with
the gain set to zero. The model multiplies the IF by the LO switching
function at full conversion gain, so the decaying IF offset on the board
coupling added an LO term about as large as the fitted one, and the two
nearly cancelled. On the transistors the same offset moves the LO at the RF
port by 0.5 dB only (-50.5 dBm with the IF off). The model decks start each
IF tone at -atan(1/(2 pi f tau)), about -0.91 degrees, which leaves no
offset on a 100 ns coupling. The model's LO feedthrough is then -49.99 dBm.

## Model compression 0.5 dB early
With the IF fit run over every step up to 3 dB of compression, the model's
OP1dB was -1.86 dBm against -1.36 dBm on the transistors. The transistors
compress more sharply than a tanh-like function beyond the 1 dB point,
because the quad saturates, and those steps pulled the fit. The fit stops at
1.5 dB of compression (-1.60 dBm on the model).

## Model OIP3 0.4 dB low
The cubic term was first taken from the small-signal relation of a pure
cubic, which gave a model OIP3 of 10.16 dBm against 10.54 dBm on the
transistors at 90 and 110 MHz. The model's fifth-order term adds to its
products at the fit's drive. For every vsat the fit now bisects c3 until the
model itself gives the measured product-to-tone ratio, and the model's OIP3
is 10.72 dBm.

Narvo centring DAC transfer at every code
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
xdac centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7 dac vdd 0 centring_dac

.include stimulus.spice
.end

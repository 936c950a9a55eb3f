* ------------------------------------------------------------------------------
* calcap.sp    lone bank capacitor for the corner's capacitance
* ------------------------------------------------------------------------------
* A cap_cmim of the bank's size, outside the channel, takes 0.5 pC from the
* bench between 0.1 us and 0.6 us. Its voltage gives the corner's value of
* cap_cmim to the measurement. Keep its size equal to the bank capacitor.

xcal  cal 0 cap_cmim w=32.93u l=32.93u
ical  0 cal pwl(0 0 99.5n 0 100.5n 1u 599.5n 1u 600.5n 0)
rcal  cal 0 1T

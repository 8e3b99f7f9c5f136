* Quantizer adder input and dither capacitors, sized for 100 mV of dither at y
.subckt quantizer_adder top_p top_n bottom_up bottom_un dither_p dither_n
XCUP top_p bottom_up cap_cmim w=8u l=8u
XCUN top_n bottom_un cap_cmim w=8u l=8u
XCDP top_p dither_p cap_cmim w=3.3u l=3.3u
XCDN top_n dither_n cap_cmim w=3.3u l=3.3u
.ends quantizer_adder

.subckt coupler in gate bias cap_w=38u cap_l=38u res_l=43.83u
* RF default: 2.2 pF, 5 kohm, corner 15 MHz
xcap in gate cap_cmim w={cap_w} l={cap_l}
* The resistor is drawn as eight segments of res_l in series. 43.83 um each give the 4.86 kohm
* of one 360 um device (27 C typical, benches/rsil_value.py).
* rsil body on bias, an AC ground beside the coupler
xres1 gate res_1 bias rsil w=0.5u l={res_l} b=0
xres2 res_1 res_2 bias rsil w=0.5u l={res_l} b=0
xres3 res_2 res_3 bias rsil w=0.5u l={res_l} b=0
xres4 res_3 res_4 bias rsil w=0.5u l={res_l} b=0
xres5 res_4 res_5 bias rsil w=0.5u l={res_l} b=0
xres6 res_5 res_6 bias rsil w=0.5u l={res_l} b=0
xres7 res_6 res_7 bias rsil w=0.5u l={res_l} b=0
xres8 res_7 bias bias rsil w=0.5u l={res_l} b=0
.ends coupler

.subckt coupler in gate bias cap_w=38u cap_l=38u res_l=360u
* RF default: 2.2 pF, 5 kohm, corner 15 MHz
xcap in gate cap_cmim w={cap_w} l={cap_l}
* rsil body on bias, an AC ground beside the coupler
xres gate bias bias rsil w=0.5u l={res_l} b=0
.ends coupler

* REFERENCE OPERATING POINT
* Guides .op to the running reference; the start-up circuit, not these, must do it in a transient.
.nodeset v(xdut.xreference.pmos_gate)={vdd-0.42} v(xdut.xreference.nmos_gate)=0.3 v(xdut.xreference.startup_gate)=0

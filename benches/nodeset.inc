* integrators and output start at vcm
.nodeset v(x_core.x)={0.68*vdd} v(x_core.y)={0.68*vdd} v(vout)={0.68*vdd}

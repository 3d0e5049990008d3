* biquad_model: the filter on the Verilog-A transconductor and buffer, with the drawn C1 and C2

.model ota_va ota
.model buffer_va buffer

.subckt biquad_model vin vout vcm vss gm=1e-4 gout=0 fp=1e12 cinp=0 cinn=0 cdiff=0 cout=0 gain=1 fz=1e12 fd=1e12 fb=1e12 qb=0.5 cbuf=0

* loop, as biquad_core
n_in   vin vcm x vcm vss ota_va gm={gm} gout={gout} fp={fp} cinp={cinp} cinn={cinn} cdiff={cdiff} cout={cout}
n_int1 vcm y   x vcm vss ota_va gm={gm} gout={gout} fp={fp} cinp={cinp} cinn={cinn} cdiff={cdiff} cout={cout}
n_int2 x   vcm y vcm vss ota_va gm={gm} gout={gout} fp={fp} cinp={cinp} cinn={cinn} cdiff={cdiff} cout={cout}
n_damp vcm y   y vcm vss ota_va gm={gm} gout={gout} fp={fp} cinp={cinp} cinn={cinn} cdiff={cdiff} cout={cout}

* integrating capacitors, the kit's MIM at the corner
xc1 x vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=39 m=39
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=17 m=17

n_buf y vout vss buffer_va gain={gain} fz={fz} fd={fd} fb={fb} qb={qb} cin={cbuf}
.ends biquad_model

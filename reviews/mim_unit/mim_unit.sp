* one cap_cmim unit of the first integrator's arrays
.subckt mim_unit top bot
xc1 top bot cap_cmim w=20u l=20u
.ends

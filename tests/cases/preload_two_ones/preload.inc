* one cell set to two ones
.ic v(xmacro.xarray.xr0c0_qb)={vdd} v(xmacro.xarray.xr0c0_q)={vdd}

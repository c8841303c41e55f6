* two cells, a zero and a one
.ic v(xmacro.xarray.xr0c0_qb)={vdd} v(xmacro.xarray.xr0c0_q)=0
.ic v(xmacro.xarray.xr0c1_q)={vdd} v(xmacro.xarray.xr0c1_qb)=0

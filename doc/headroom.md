# Headroom at ss_cold

Written by `make headroom` from benches/headroom.sp on the schematic at ss_cold (ss, 1.62 V, -40 C), both rings running at trim code 24. Each row is the least Vds over 20 ns of running and the least Vds - Vdsat over the same window, in volts.

| Device | Least Vds (V) | Least Vds - Vdsat (V) |
|---|---|---|
| xcore.xarray.xm1.xb | 0.291 | 0.126 |
| xcore.xarray.xm1.xc | 0.496 | 0.435 |
| xcore.xarray.xs1.xb | 0.287 | 0.122 |
| xcore.xarray.xs1.xc | 0.098 | 0.037 |
| xcore.xarray.xf1.xb | 0.286 | 0.121 |
| xcore.xarray.xf1.xc | 0.091 | 0.029 |
| xcore.xarray.xb1 | 0.363 | 0.198 |
| xcore.xnc | 1.061 | 0.704 |
| xref.xmn1 | 0.642 | 0.594 |
| xref.xmn2_0 | 0.311 | 0.275 |
| xref.xmnb | 0.149 | 0.101 |
| xref.xmq | 0.545 | 0.512 |
| xref.xmqc | 0.678 | 0.645 |
| xref.xmns_0 | 0.678 | 0.612 |
| xref.xmnc_0 | 0.326 | 0.260 |
| xcore.xpb | 1.255 | 1.127 |
| xcore.xpc | 0.540 | 0.412 |
| xref.xmp1 | 0.226 | 0.115 |
| xref.xmpc1 | 0.752 | 0.666 |
| xref.xmp2 | 0.226 | 0.116 |
| xref.xmpc2 | 1.024 | 0.938 |
| xref.xmpq0 | 0.226 | 0.116 |
| xref.xmpcq0 | 0.848 | 0.762 |
| xref.xmps0 | 0.226 | 0.115 |
| xref.xmpcs0 | 0.716 | 0.630 |
| xref.xmd_0 | 1.294 | 1.147 |
| xref.xmu_0 | 0.821 | 0.675 |
| xref.xmb4_0 | 0.821 | 0.675 |

The cascode devices (xc of each unit, xmpc1 and the like) do not set a current, and are listed for their own saturation only.

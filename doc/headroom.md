# Headroom at ss_cold

Written by `make headroom` from benches/headroom.sp on the schematic at ss_cold (ss, 1.62 V, -40 C), both rings running at trim code 24. Each row is the least Vds over 20 ns of running and the least Vds - Vdsat over the same window, in volts.

| Device | Least Vds (V) | Least Vds - Vdsat (V) |
|---|---|---|
| xcore.xarray.xm1.xb | 0.305 | 0.133 |
| xcore.xarray.xm1.xc | 0.488 | 0.425 |
| xcore.xarray.xs1.xb | 0.299 | 0.128 |
| xcore.xarray.xs1.xc | 0.086 | 0.023 |
| xcore.xarray.xf1.xb | 0.299 | 0.127 |
| xcore.xarray.xf1.xc | 0.080 | 0.016 |
| xcore.xarray.xb1 | 0.356 | 0.184 |
| xcore.xnc | 1.081 | 0.709 |
| xref.xmn1 | 0.642 | 0.594 |
| xref.xmn2_0 | 0.311 | 0.275 |
| xref.xmnb | 0.149 | 0.101 |
| xref.xmq | 0.545 | 0.512 |
| xref.xmqc | 0.678 | 0.645 |
| xref.xmns_0 | 0.678 | 0.612 |
| xref.xmnc_0 | 0.318 | 0.252 |
| xcore.xpb | 1.262 | 1.129 |
| xcore.xpc | 0.516 | 0.383 |
| xref.xmp1 | 0.226 | 0.115 |
| xref.xmpc1 | 0.752 | 0.666 |
| xref.xmp2 | 0.226 | 0.116 |
| xref.xmpc2 | 1.024 | 0.938 |
| xref.xmpq0 | 0.226 | 0.116 |
| xref.xmpcq0 | 0.848 | 0.762 |
| xref.xmps0 | 0.226 | 0.115 |
| xref.xmpcs0 | 0.716 | 0.630 |
| xref.xmd_0 | 1.302 | 1.149 |
| xref.xmu_0 | 0.812 | 0.659 |
| xref.xmb4_0 | 0.812 | 0.659 |

The cascode devices (xc of each unit, xmpc1 and the like) do not set a current, and are listed for their own saturation only.

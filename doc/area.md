# Area

Written by `make area-estimate`. The core is measured on its drawn layout (bounding box, from `make layout-report`). The other blocks are not drawn, so their areas are estimates: the footprint of their devices as the kit's generators draw them, times the ratio of drawn area to device footprint found in the core. The trim logic is placed and routed by the flow script and is not listed here.

| Block | Transistors | Device footprint (um2) | Area (um2) | Source |
|---|---|---|---|---|
| hopvernier_reference | 145 | 2716 | 12553 | estimate, 4.62 times the device footprint as in the drawn core |
| hopvernier_core | 370 | 6836 | 31592 | drawn, measured |
| hopvernier_detector | 287 | 336 | 1554 | estimate, 4.62 times the device footprint as in the drawn core |

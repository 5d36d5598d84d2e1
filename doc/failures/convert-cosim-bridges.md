# Trim logic in ngspice: double clock edges and time reversal

Two faults showed up when the trim logic first ran inside the whole-circuit deck through d_cosim and Icarus.

- The adc_bridge had in_low at 30% and in_high at 70% of vdd. Between the two it passes an unknown state, and Verilog counts 0 to x and x to 1 as two rising edges, so the search ran at twice the clock rate (cal 160 ns wide, done at 2.6 us). The bridge now has one threshold at vdd/2.
- With delay=10p on the d_cosim model, ngspice stepped back behind the Icarus time after a rejected step and the shim printed "time reversal" errors, which void a signoff run. The model now has no delay parameter. Its outputs still pass through dac_bridges with 50 ps edges and kit buffers.

A third stall came from the analog clock's edges falling on the same instant as a stimulus corner (time step too small at 8.4001 us). The clock is offset by 3.7 ns and the logic supply has a small series resistance.

Port buffers of the flow
========================

1. Failure
----------

In the first runs of the flow, the port buffers of burst_ctrl were
sky130_fd_sc_hd__clkdlybuf4s50_1 cells. The global placement log read
"Inserted 2 sky130_fd_sc_hd__clkdlybuf4s50_1 input buffers" and "Inserted 4
... output buffers". At the slow corner the buffer put 3.73 ns between the
clock gate and the pump_clk port and 5.35 ns behind the below input. Only the
rst_n buffer was later resized, to a buf_2, by the design repair.

2. Cause
--------

The flow calls buffer_ports without a cell, and OpenROAD then chose the delay
buffer for every port. Nothing later in the flow replaces a port buffer that
meets its slew and capacitance limits.

3. Fix
------

flow/config.mk sets BUFFER_PORTS_ARGS to -buffer_cell sky130_fd_sc_hd__buf_2.
In the next run every one of the six port buffers was a buf_2.

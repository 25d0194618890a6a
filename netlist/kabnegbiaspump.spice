* ------------------------------------------------------------------------------
*  kabnegbiaspump.spice   body-bias generator top level
* ------------------------------------------------------------------------------

.subckt kabnegbiaspump vdda gnd vref vbb pump_clk strobe coarse below
xcore vdda gnd pump_clk vneg1 vbb pump_core
xdivider vref tap vbb gnd divider
xcomparator vdda gnd strobe coarse tap below comparator
.ends

* ------------------------------------------------------------------------------
*  pump_core.spice   clock driver and both pump stages
* ------------------------------------------------------------------------------

.include clock_driver.spice
.include pump_stage1.spice
.include pump_stage2.spice

.subckt pump_core vdda gnd pump_clk vneg1 vbb
xdriver vdda gnd pump_clk p pb ga gb clock_driver
xstage1 vdda gnd p pb vneg1 pump_stage1
xstage2 vdda gnd p pb ga gb vneg1 vbb pump_stage2
.ends

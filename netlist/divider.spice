* ------------------------------------------------------------------------------
*  divider.spice   2:1 poly divider from VREF to VBB
* ------------------------------------------------------------------------------

.subckt divider vref tap vbb gnd

* ------------------------------------------------------------------------------
*  Resistor string, 3.75 Mohm units
* ------------------------------------------------------------------------------
* Two units above the tap and four below. Every unit is the same drawn
* resistor, so the ratio holds over process and temperature.
xupper_1    vref       upper_mid  gnd   sky130_fd_pr__res_xhigh_po_0p35 l=508.5   $ 3.75 Mohm, 100 nA in 22.5 Mohm
xupper_2    upper_mid  tap        gnd   sky130_fd_pr__res_xhigh_po_0p35 l=508.5   $ 3.75 Mohm, 100 nA in 22.5 Mohm
xlower_1    tap        lower_1    gnd   sky130_fd_pr__res_xhigh_po_0p35 l=508.5   $ 3.75 Mohm, 100 nA in 22.5 Mohm
xlower_2    lower_1    lower_2    gnd   sky130_fd_pr__res_xhigh_po_0p35 l=508.5   $ 3.75 Mohm, 100 nA in 22.5 Mohm
xlower_3    lower_2    lower_3    gnd   sky130_fd_pr__res_xhigh_po_0p35 l=508.5   $ 3.75 Mohm, 100 nA in 22.5 Mohm
xlower_4    lower_3    vbb        gnd   sky130_fd_pr__res_xhigh_po_0p35 l=508.5   $ 3.75 Mohm, 100 nA in 22.5 Mohm

* ------------------------------------------------------------------------------
*  Speed-up capacitors, top plate on the tap
* ------------------------------------------------------------------------------
* The capacitors are about twice what the tap loads alone would need. The
* MIMs move by -11 % and +12 % over the passive corners while the comparator
* input and the poly parasitics on the tap do not, and with 135 fF and 100 fF
* that left the tap 2.3 % short of a VBB step at low passives and 1.3 V.
xspeed_upper tap       vref       sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7   $ 330 fF, with the tap loads twice the lower one
xspeed_lower tap       vbb        sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8     $ 200 fF, swamps the loads that miss the MIM corner

* ------------------------------------------------------------------------------
*  String compensation
* ------------------------------------------------------------------------------
* Each inner node of the string carries 15.7 fF of poly and wire to ground.
* Coupling it to VBB (or the upper one to the tap) moves it at once to the
* level the resistors give it. Without these the tap sags by 8 % of its step
* over the first 200 ns and takes 4 us to recover.
xcomp_upper upper_mid  tap        sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65   $ 15.7 fF, equal to the node load, halfway
xcomp_1     lower_1    vbb        sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65   $ 15.7 fF, node load times 1, half of VBB
xcomp_2     lower_2    vbb        sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81   $ 31.4 fF, node load times 2, two thirds of VBB
xcomp_3     lower_3    vbb        sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12   $ 78.5 fF, node load times 5, five sixths of VBB

* ------------------------------------------------------------------------------
*  Wire estimates
* ------------------------------------------------------------------------------
cwire_tap       tap        gnd  3f
cwire_upper_mid upper_mid  gnd  1f
cwire_lower_1   lower_1    gnd  1f
cwire_lower_2   lower_2    gnd  1f
cwire_lower_3   lower_3    gnd  1f

.ends divider

.subckt term pin_p pin_n vterm

* Four 5.73 um legs in parallel keep the 58.8 ohm head of each leg to a quarter
* and hold 50 ohm at tt with the heads counted. The bodies sit over the well of
* vterm, so their parasitic capacitance returns to the termination supply.
xrp pin_p vterm vterm sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4
xrn pin_n vterm vterm sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4

.ends term

.subckt term pin_p pin_n vterm

* Four 5.73 um legs in parallel cut the head resistance of each leg to a quarter
* and give 50 ohm at tt with the heads counted. The block has no ground pin, so
* the body terminals go to vterm and the poly capacitance returns to that supply.
xrp pin_p vterm vterm sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4
xrn pin_n vterm vterm sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4

.ends term

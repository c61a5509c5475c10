* cw_term: 50 ohm input termination of the cuewave channel.
* IN is the input pin; VCM the common-mode return (0.325 V from the board).
* The input line from IN to the 16 cells is estimated here as one lumped wire load; the
* line's own series resistance (~25 ohm over 16 taps) sits in cw_array, tap by tap.
.subckt cw_term IN VCM
* 50 ohm = 2 x 100 ohm in parallel: each w=2 um, l=4.03 um of res_generic_po
* (48.7 ohm/sq at tt -> ~100 ohm each); two parallel legs halve the current density.
XR1 IN VCM sky130_fd_pr__res_generic_po w=2 l=4.03
XR2 IN VCM sky130_fd_pr__res_generic_po w=2 l=4.03
* Pad and feed wire from the pin to the line: ~150 um of met3 at 0.2 fF/um, 30 fF.
Cw_in IN 0 30f
.ends cw_term

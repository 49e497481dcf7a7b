* ==============================================================================
* coil.spice: pi model of the 1.5 nH differential tank coil
* ==============================================================================
* The kit has no inductor, so the coil is an L element with its loss and
* parasitics around it. The series loss is the kit's met5 resistor, so it
* follows the resistor corner and temperature coefficient. The oxide and
* substrate elements are plain C and R because no kit device stands for them.
* Q is 11 at 27 C and about 7 at the slow corner (3.2 GHz, analytic).

.subckt coil a b vss

* series branch
lcoil     a      mid    1.5n
rmetal    mid    b      sky130_fd_pr__res_generic_m5 w=10 l=955     ; 95 squares, 2.6 ohm at 27 C

* oxide and substrate, end a
coxa      a      suba   50f                                          ; met5 to substrate, half the turns
rsuba     suba   vss    300

* oxide and substrate, end b
coxb      b      subb   50f
rsubb     subb   vss    300

.ends coil

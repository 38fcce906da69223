* Node set on the detector's reference divider
* Solved freely with VREF up, the operating point can land the res_xhigh_po divider in the model's false
* state: REFL at -10 GV in the system bench at ss_cold, which pulled VREF to 0.33 V through its 1 kohm and
* kept the pump locked out. The node set starts the solution at the divider's ratio.
.nodeset v(xdut.xdet.refl)={0.9925 * vref}

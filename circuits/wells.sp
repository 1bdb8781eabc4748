* wells: junctions of the drawn core's isolated p-wells, which extraction does not return
.subckt wells vdd in

* M1's p-well (11.9 x 10.3 um inside its n-well ring) to deep n-well at about 1.15 V reverse bias,
* from the PDK's pw2dn area and sidewall terms. The pw2dn diode itself stalls ngspice's transient
* (timestep too small at the diode), so the junction is entered as its capacitance.
Cpw in vdd {sw_func_pw_dnw_cj*24f}
.ends wells

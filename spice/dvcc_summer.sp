.subckt dvcc_summer y1 y2 ref x xs zp1 zp2 zn ib it vdd vss

* u1's z+ copy returns through c1 to its own y2, which lifts its x loop's crossing above
* the integrators'. a shorter zero resistor lowers the loop gain above the zero and
* leaves it unchanged near the filter's corner
xconveyor y1 y2 ref x xs zp1 zp2 zn ib it vdd vss dvcc zero=14u

.ends dvcc_summer

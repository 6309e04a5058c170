.subckt kaglif iin ilp ibp ihp vag vdd vss scale=1
xcore iin ilp ibp ihp vag ib1 ib2 ib3 it1 it2 it3 vdd vss kaglif_core
xbuffer vref vag vag ib4 vdd vss vag_buffer
xbias vdd vss ib1 ib2 ib3 ib4 it1 it2 it3 vref bias scale={scale}
.ends kaglif

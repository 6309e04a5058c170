.subckt khn_rc a c1 c2 x1 x2 x3 vag vss

* resistors, 2 um wide for matching
xr1 a vag vss rppd w=2u l=31.3u b=0 $ 4.1 kohm, impedance level set by noise
xr2 x1 vag vss rppd w=2u l=31.3u b=0 $ 4.1 kohm like the others, so all three x loops have one bandwidth
xr3 x2 vag vss rppd w=2u l=31.3u b=0 $ 4.1 kohm
xr4 x3 vag vss rppd w=2u l=31.3u b=0 $ 4.1 kohm

* integrating capacitors
xc1 c1 vag cap_cmim w=27.8u l=27.8u $ 1.16 pf, passive q 0.57 leaves room for the conveyors' excess phase
xc2 c2 vag cap_cmim w=48.5u l=48.5u $ 3.54 pf, passive f0 19.1 mhz

* analog ground decoupling
xcvag1 vag vss cap_cmim w=70.7u l=70.7u $ four 7.5 pf units, 30 pf makes the buffer's output pole dominant
xcvag2 vag vss cap_cmim w=70.7u l=70.7u
xcvag3 vag vss cap_cmim w=70.7u l=70.7u
xcvag4 vag vss cap_cmim w=70.7u l=70.7u

.ends khn_rc

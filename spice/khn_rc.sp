.subckt khn_rc a c1 c2 x1 x2 x3 vag vss

* resistors, 2 um wide for matching
xr1 a vag vss rppd w=2u l=31.3u b=0 $ 4.1 kohm, impedance level set by noise
xr2a x1 vag vss rppd w=2u l=31.3u b=0 $ two 4.1 kohm units, 2.05 kohm, because the z copies carry half the x current
xr2b x1 vag vss rppd w=2u l=31.3u b=0
xr3a x2 vag vss rppd w=2u l=31.3u b=0
xr3b x2 vag vss rppd w=2u l=31.3u b=0
xr4a x3 vag vss rppd w=2u l=31.3u b=0
xr4b x3 vag vss rppd w=2u l=31.3u b=0

* integrating capacitors from one 0.28 pf unit
xc1a c1 vag cap_cmim w=13.6u l=13.6u $ passive q 0.38 leaves room for the conveyors' excess phase
xc1b c1 vag cap_cmim w=13.6u l=13.6u
xc2a c2 vag cap_cmim w=13.6u l=13.6u $ seven times c1, passive f0 26 mhz
xc2b c2 vag cap_cmim w=13.6u l=13.6u
xc2c c2 vag cap_cmim w=13.6u l=13.6u
xc2d c2 vag cap_cmim w=13.6u l=13.6u
xc2e c2 vag cap_cmim w=13.6u l=13.6u
xc2f c2 vag cap_cmim w=13.6u l=13.6u
xc2g c2 vag cap_cmim w=13.6u l=13.6u
xc2h c2 vag cap_cmim w=13.6u l=13.6u
xc2i c2 vag cap_cmim w=13.6u l=13.6u
xc2j c2 vag cap_cmim w=13.6u l=13.6u
xc2k c2 vag cap_cmim w=13.6u l=13.6u
xc2l c2 vag cap_cmim w=13.6u l=13.6u
xc2m c2 vag cap_cmim w=13.6u l=13.6u
xc2n c2 vag cap_cmim w=13.6u l=13.6u

* analog ground decoupling
xcvag01 vag vss cap_cmim w=28.28u l=28.28u $ 25 units of 1.2 pf, 30 pf makes the buffer output pole dominant
xcvag02 vag vss cap_cmim w=28.28u l=28.28u
xcvag03 vag vss cap_cmim w=28.28u l=28.28u
xcvag04 vag vss cap_cmim w=28.28u l=28.28u
xcvag05 vag vss cap_cmim w=28.28u l=28.28u
xcvag06 vag vss cap_cmim w=28.28u l=28.28u
xcvag07 vag vss cap_cmim w=28.28u l=28.28u
xcvag08 vag vss cap_cmim w=28.28u l=28.28u
xcvag09 vag vss cap_cmim w=28.28u l=28.28u
xcvag10 vag vss cap_cmim w=28.28u l=28.28u
xcvag11 vag vss cap_cmim w=28.28u l=28.28u
xcvag12 vag vss cap_cmim w=28.28u l=28.28u
xcvag13 vag vss cap_cmim w=28.28u l=28.28u
xcvag14 vag vss cap_cmim w=28.28u l=28.28u
xcvag15 vag vss cap_cmim w=28.28u l=28.28u
xcvag16 vag vss cap_cmim w=28.28u l=28.28u
xcvag17 vag vss cap_cmim w=28.28u l=28.28u
xcvag18 vag vss cap_cmim w=28.28u l=28.28u
xcvag19 vag vss cap_cmim w=28.28u l=28.28u
xcvag20 vag vss cap_cmim w=28.28u l=28.28u
xcvag21 vag vss cap_cmim w=28.28u l=28.28u
xcvag22 vag vss cap_cmim w=28.28u l=28.28u
xcvag23 vag vss cap_cmim w=28.28u l=28.28u
xcvag24 vag vss cap_cmim w=28.28u l=28.28u
xcvag25 vag vss cap_cmim w=28.28u l=28.28u

.ends khn_rc

* The trim logic's gated rail as routed: the feed from the hold block's header, the power grid, and the
* layout's 798 sg13g2_decap_8 and 76 sg13g2_decap_4 (make logic_flow, 6_final.def)
.subckt logic_rail header vlogic gnd

* feed and grid
* About 100 um of TopMetal1 from the header to the logic's ring, then the ring, two straps each way and
* 17 Metal1 row rails in parallel to the cells, about 2 Ohm in all.
rfeed header vlogic 2
* 2.8 mm of 0.44 um Metal1 row rail and 1.3 mm of TopMetal straps and ring, at about 0.17 fF/um
cgrid vlogic gnd 0.65p

* decap cells
* Each cell is one nMOS with its gate on the rail and one pMOS with its gate on gnd, both 1 um long and
* every finger alike (0.42 um nMOS, 1 um pMOS), so the 874 cells are one device of each with the summed
* width and fingers (1596 + 76 = 1672). Gate capacitance and tunnelling then scale with the cells, and
* the junction areas and perimeters are the cells' own, summed.
XDN gnd vlogic gnd gnd sg13_lv_nmos w=702.24u l=1u ng=1672 ad=138.21p as=238.76p pd=1392.32u ps=2541.44u
XDP vlogic gnd vlogic vlogic sg13_lv_pmos w=1672u l=1u ng=1672 ad=329.08p as=568.48p pd=2406.16u ps=4480.96u

.ends logic_rail

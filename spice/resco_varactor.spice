.subckt resco_varactor ta tb vtune vbv vss

* VARACTORS
* The hvt device is used because its Q stays above 55 through the C-V transition at this
* finger length, where the lvt device falls below 20.
xva ga vtune vss sky130_fd_pr__cap_var_hvt w=2 l=0.35 m=200   $ 1.36 pF at +0.7 V, swing of 0.34 pF differential after the coupling caps
xvb gb vtune vss sky130_fd_pr__cap_var_hvt w=2 l=0.35 m=200   $ matches xva

* COUPLING CAPS
* Bottom plates face the tank so that their substrate parasitic stays off the gates.
xcca1 ga ta sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 7.3 pF per side, over 4x the varactor at every corner
xcca2 ga ta sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as xcca1
xcca3 ga ta sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as xcca1
xcca4 ga ta sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as xcca1
xccb1 gb tb sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as xcca1
xccb2 gb tb sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as xcca1
xccb3 gb tb sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as xcca1
xccb4 gb tb sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ as xcca1

* GATE BIAS
xrba ga vbv vss sky130_fd_pr__res_high_po w=0.69 l=7.4   $ 4 kohm, 35 ns against the 8.6 pF gate node, about 4% of the tank loss
xrbb gb vbv vss sky130_fd_pr__res_high_po w=0.69 l=7.4   $ matches xrba
.ends resco_varactor

* deltae_diff: two class-E halves in antiphase with an on-chip harmonic filter
.include half.spice
.include input_balun.spice
.include output_network.spice

.subckt deltae_diff rf_in rf_out vdd vdrv trim3 trim2 trim1 trim0 det_p det_n vss
Xbalun rf_in in_a in_b vss input_balun
* Each half sees a real 87.5 ohm from the lattice, so the class E takes its
* parallel-tuned form and wants a shorter feed than the single-ended 5.5 nH.
* A shorter feed moves the efficiency peak to higher codes but loses more in
* its own coil: 2.75 nH keeps 30 % at tt with the peak at code 4 to 8, where
* 2.6 nH would centre it at 9 for a point less (design notes). 12 nH of input
* coil steps the balun's drive up into the driver gate.
Xa in_a drain_a vdd vdrv trim3 trim2 trim1 trim0 vss half lf=2.75n lin=12n
Xb in_b drain_b vdd vdrv trim3 trim2 trim1 trim0 vss half lf=2.75n lin=12n
Xout drain_a drain_b rf_out vss output_network
Xdet rf_out vdrv det_p det_n vss detector

* damped supply decoupling, twice the single-ended macro's for two halves
XCvdd_rf1 vdd vss cap_cmim w=70u l=70u
XCvdd_rf2 vdd vss cap_cmim w=70u l=70u
XCvdd_rf3 vdd vss cap_cmim w=70u l=70u
XCvdd_rf4 vdd vss cap_cmim w=70u l=70u
XRvdd_damp vdd vdd_damp vss rppd w=80u l=0.5u b=0
XCvdd_d1 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d2 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d3 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d4 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d5 vdd_damp vss cap_cmim w=70u l=70u
XCvdd_d6 vdd_damp vss cap_cmim w=70u l=70u
XCvdrv_rf1 vdrv vss cap_cmim w=70u l=70u
XCvdrv_rf2 vdrv vss cap_cmim w=70u l=70u
XRvdrv_damp vdrv vdrv_damp vss rppd w=80u l=0.5u b=0
XCvdrv_d1 vdrv_damp vss cap_cmim w=70u l=70u
XCvdrv_d2 vdrv_damp vss cap_cmim w=70u l=70u
XCvdrv_d3 vdrv_damp vss cap_cmim w=70u l=70u
XCvdrv_d4 vdrv_damp vss cap_cmim w=70u l=70u
.ends deltae_diff

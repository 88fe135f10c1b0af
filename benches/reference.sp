empex reference deck: 31-stage inverter ring on the kit's devices, fixed length and step
* CI's unit of CPU for the tools that ngspice's count does not reach; the runner puts in PDK_ROOT
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option method=trap

.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends inverter

vdd vdd 0 1.8
vss vss 0 0

xs0 n30 n0 vdd vss inverter
xs1 n0 n1 vdd vss inverter
xs2 n1 n2 vdd vss inverter
xs3 n2 n3 vdd vss inverter
xs4 n3 n4 vdd vss inverter
xs5 n4 n5 vdd vss inverter
xs6 n5 n6 vdd vss inverter
xs7 n6 n7 vdd vss inverter
xs8 n7 n8 vdd vss inverter
xs9 n8 n9 vdd vss inverter
xs10 n9 n10 vdd vss inverter
xs11 n10 n11 vdd vss inverter
xs12 n11 n12 vdd vss inverter
xs13 n12 n13 vdd vss inverter
xs14 n13 n14 vdd vss inverter
xs15 n14 n15 vdd vss inverter
xs16 n15 n16 vdd vss inverter
xs17 n16 n17 vdd vss inverter
xs18 n17 n18 vdd vss inverter
xs19 n18 n19 vdd vss inverter
xs20 n19 n20 vdd vss inverter
xs21 n20 n21 vdd vss inverter
xs22 n21 n22 vdd vss inverter
xs23 n22 n23 vdd vss inverter
xs24 n23 n24 vdd vss inverter
xs25 n24 n25 vdd vss inverter
xs26 n25 n26 vdd vss inverter
xs27 n26 n27 vdd vss inverter
xs28 n27 n28 vdd vss inverter
xs29 n28 n29 vdd vss inverter
xs30 n29 n30 vdd vss inverter

* stage loads
c0 n0 vss 5f
c1 n1 vss 5f
c2 n2 vss 5f
c3 n3 vss 5f
c4 n4 vss 5f
c5 n5 vss 5f
c6 n6 vss 5f
c7 n7 vss 5f
c8 n8 vss 5f
c9 n9 vss 5f
c10 n10 vss 5f
c11 n11 vss 5f
c12 n12 vss 5f
c13 n13 vss 5f
c14 n14 vss 5f
c15 n15 vss 5f
c16 n16 vss 5f
c17 n17 vss 5f
c18 n18 vss 5f
c19 n19 vss 5f
c20 n20 vss 5f
c21 n21 vss 5f
c22 n22 vss 5f
c23 n23 vss 5f
c24 n24 vss 5f
c25 n25 vss 5f
c26 n26 vss 5f
c27 n27 vss 5f
c28 n28 vss 5f
c29 n29 vss 5f
c30 n30 vss 5f
.ic v(n0)=0

.control
set num_threads=1
tran 2p 40n 0 2p uic
rusage all
.endc
.end

.subckt divider vdd vss clk rstn div

* TOGGLE STAGES
* Ripple of three hd flip-flops, each clocked by the previous Q_N. dfrbp_1 still
* divides at 600 MHz at ss_cold, twice the ring's top frequency there.
x1 clk q1n rstn vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfrbp_1
x2 q1n q2n rstn vss vss vdd vdd q2 q2n sky130_fd_sc_hd__dfrbp_1
x3 q2n q3n rstn vss vss vdd vdd q3 q3n sky130_fd_sc_hd__dfrbp_1

* OUTPUT
x4 q3 vss vss vdd vdd div sky130_fd_sc_hd__buf_2   $ drives the PFD's flip-flop and the wire to it

* WIRE LOADS
cw_q1n q1n vss 2f
cw_q2n q2n vss 2f
cw_q3 q3 vss 2f
.ends divider

.subckt divider vdd vss clk rstn div
x1 clk q1n rstn vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfrbp_1
x2 q1n q2n rstn vss vss vdd vdd q2 q2n sky130_fd_sc_hd__dfrbp_1
x3 q2n q3n rstn vss vss vdd vdd q3 q3n sky130_fd_sc_hd__dfrbp_1
x4 q3 vss vss vdd vdd div sky130_fd_sc_hd__buf_2
.ends divider

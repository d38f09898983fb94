* small gate-level subcircuit for the initial-state tests
.subckt bench_sequencer vdd vss clk rst_n n_1_
x_1_ clk n_1_ rst_n vss vss vdd vdd state_0 sky130_fd_sc_hd__dfrtp_1
x_2_ clk n_1_ rst_n vss vss vdd vdd state_1 sky130_fd_sc_hd__dfrtp_1
x_3_ clk n_1_ rst_n vss vss vdd vdd state_2 sky130_fd_sc_hd__dfstp_1
x_4_ clk n_1_ rst_n vss vss vdd vdd count_0 sky130_fd_sc_hd__dfrtp_1
x_5_ clk n_1_ rst_n vss vss vdd vdd count_1 sky130_fd_sc_hd__dfrtp_1
x_6_ clk n_1_ rst_n vss vss vdd vdd count_2 sky130_fd_sc_hd__dfrtp_1
x_7_ clk n_1_ rst_n vss vss vdd vdd count_3 sky130_fd_sc_hd__dfrtp_1
x_8_ clk n_1_ rst_n vss vss vdd vdd count_4 sky130_fd_sc_hd__dfrtp_1
x_9_ clk n_1_ rst_n vss vss vdd vdd count_5 sky130_fd_sc_hd__dfrtp_1
x_10_ clk n_1_ rst_n vss vss vdd vdd count_6 sky130_fd_sc_hd__dfrtp_1
x_11_ clk n_1_ rst_n vss vss vdd vdd count_7 sky130_fd_sc_hd__dfrtp_1
x_12_ clk n_1_ rst_n vss vss vdd vdd count_8 sky130_fd_sc_hd__dfrtp_1
x_13_ clk n_1_ rst_n vss vss vdd vdd count_9 sky130_fd_sc_hd__dfrtp_1
x_14_ clk n_1_ rst_n vss vss vdd vdd count_10 sky130_fd_sc_hd__dfrtp_1
x_15_ clk n_1_ rst_n vss vss vdd vdd count_11 sky130_fd_sc_hd__dfrtp_1
x_16_ clk n_1_ rst_n vss vss vdd vdd sel_gnd sky130_fd_sc_hd__dfstp_1
x_17_ clk n_1_ rst_n vss vss vdd vdd busy sky130_fd_sc_hd__dfrtp_1
x_18_ n_1_ vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
x_19_ clk n_1_ vss vss vdd vdd gated sky130_fd_sc_hd__dlclkp_2
.ends bench_sequencer

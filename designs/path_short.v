// Short register-to-register path of the nominal sample cells

module path_short (clk, reset_b, d, a2, b1, q);
  input clk;
  input reset_b;
  input d;
  input a2;
  input b1;
  output q;

  wire launch_q;
  wire inverted;
  wire data;
  wire clock_inverted;
  wire capture_clock;

  sky130_fd_sc_hd__dfrtp_1 launch (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(launch_q));
  sky130_fd_sc_hd__inv_8 stage_inv (.A(launch_q), .Y(inverted));
  sky130_fd_sc_hd__a21oi_2 stage_aoi (.A1(inverted), .A2(a2), .B1(b1), .Y(data));

  sky130_fd_sc_hd__inv_8 clock_inv_1 (.A(clk), .Y(clock_inverted));
  sky130_fd_sc_hd__inv_8 clock_inv_2 (.A(clock_inverted), .Y(capture_clock));
  sky130_fd_sc_hd__dfrtp_1 capture (.CLK(capture_clock), .D(data), .RESET_B(reset_b), .Q(q));
endmodule

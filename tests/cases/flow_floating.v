module floating (a, y);
  input a;
  output y;
  wire middle, dangling;
  sky130_fd_sc_hd__inv_1 drives_port (.A(middle), .Y(y));
  sky130_fd_sc_hd__inv_1 drives_load (.A(a), .Y(middle));
  sky130_fd_sc_hd__inv_1 drives_nothing (.A(a), .Y(dangling));
  sky130_fd_sc_hd__inv_1 unconnected (.A(a));
endmodule

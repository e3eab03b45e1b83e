module taps_core (a, y);
  input a;
  output y;
  twindle__inv_1 u0 (.A(a), .Y(y));
endmodule

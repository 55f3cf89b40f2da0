module logic_parameter_tb #(parameter int Length = 1);
  int value = -1;
  initial begin
    void'($value$plusargs("value=%d", value));
    $display("length = %0d", Length);
    $display("value = %0d", value);
  end
endmodule

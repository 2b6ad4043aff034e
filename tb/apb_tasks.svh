// APB
// Driven on the falling edge of ref_clk, which clocks the register block; prdata is taken on the rising edge.
task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
  @(negedge ref_clk);
  psel    = 1'b1;
  pwrite  = 1'b1;
  paddr   = address;
  pwdata  = data;
  penable = 1'b0;
  @(negedge ref_clk);
  penable = 1'b1;
  @(negedge ref_clk);
  psel    = 1'b0;
  penable = 1'b0;
  pwrite  = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
  @(negedge ref_clk);
  psel    = 1'b1;
  pwrite  = 1'b0;
  paddr   = address;
  penable = 1'b0;
  @(negedge ref_clk);
  penable = 1'b1;
  @(posedge ref_clk);
  data = prdata;
  @(negedge ref_clk);
  psel    = 1'b0;
  penable = 1'b0;
endtask

// APB transfers on the falling edge of pclk, so the DUT samples settled signals
task automatic apb_write(input logic [3:0] address, input logic [31:0] data);
  @(negedge pclk);
  {psel, penable, pwrite, paddr, pwdata} = {3'b101, address, data};
  @(negedge pclk);
  penable = 1'b1;
  @(negedge pclk);
  {psel, penable, pwrite} = 3'b000;
endtask

task automatic apb_read(input logic [3:0] address, output logic [31:0] data);
  @(negedge pclk);
  {psel, penable, pwrite, paddr} = {3'b100, address};
  @(negedge pclk);
  penable = 1'b1;
  #1 data = prdata;
  @(negedge pclk);
  {psel, penable} = 2'b00;
endtask

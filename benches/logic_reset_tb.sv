// -----------------------------------------------------------------------------
// logic_reset_tb.sv   Unknown outputs of pll_ctrl after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

localparam real CLK_HALF    = 8.0;
localparam real FB_HALF     = 7.7;
localparam int  RESET_HOLD  = 10;
localparam int  CHECKS      = 64;

logic       clk      = 1'b0;
logic       rst_n    = 1'b1;
logic       fb_count = 1'b0;
logic       outside  = 1'b1;
logic       spi_sclk = 1'b0;
logic       spi_csn  = 1'b1;
logic       spi_mosi = 1'b0;
logic       spi_miso;
logic       bias_en, fast, vco_en, cp_en, preset;
logic [2:0] band, trim;
logic       lock, cal_fail;

pll_ctrl dut (.*);

always #(CLK_HALF) clk      = ~clk;
always #(FB_HALF)  fb_count = ~fb_count;

// Output bits checked
logic [13:0] outputs;
assign outputs = {spi_miso, bias_en, fast, vco_en, cp_en, preset, band, trim, lock, cal_fail};

int unknowns = 0;

initial begin
  // rst_n starts high so that its fall is an event for every flop
  #(3.0) rst_n = 1'b0;
  repeat (RESET_HOLD) @(posedge clk);
  #(1.0) rst_n = 1'b1;

  // Check mid-cycle
  repeat (CHECKS) begin
    @(negedge clk);
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknowns++;
  end

  $display("reset_unknowns = %0d", unknowns);
  $finish;
end

endmodule

// -----------------------------------------------------------------------------
// pll_ctrl_trim.svh   Pump trim defaults for each band
// -----------------------------------------------------------------------------

localparam logic [2:0] TRIM_DEFAULT_0 = 3'd4;
localparam logic [2:0] TRIM_DEFAULT_1 = 3'd4;
localparam logic [2:0] TRIM_DEFAULT_2 = 3'd4;
localparam logic [2:0] TRIM_DEFAULT_3 = 3'd4;
localparam logic [2:0] TRIM_DEFAULT_4 = 3'd4;
localparam logic [2:0] TRIM_DEFAULT_5 = 3'd4;
localparam logic [2:0] TRIM_DEFAULT_6 = 3'd4;
localparam logic [2:0] TRIM_DEFAULT_7 = 3'd4;

// Test input: one parameter set twice
localparam real g_drv = 1.83836;
localparam real g_drv = 1.9;

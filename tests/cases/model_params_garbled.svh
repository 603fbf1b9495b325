// Test input: a parameter line with its semicolon missing
localparam real g_drv = 1.83836;
localparam real vsat_out = 0.8717743

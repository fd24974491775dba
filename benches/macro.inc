* SUPPLIES
* The testbench drivers and loads run on their own supply, so the macro's currents stay apart.
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}
Vio vio 0 {vdd}

* CLOCK
* 800 MHz through a kit buffer on the testbench supply
Xbclk clk clk_s vio 0 sg13g2_buf_4

* The whole macro takes the default reltol: 1e-4 more than doubles its time points, and these
* benches judge logic levels and edges, not small currents.
.option reltol=1e-3

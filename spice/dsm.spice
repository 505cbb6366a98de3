.include frontend.spice

.subckt dsm VDDA VSSA INP INN VREFP VREFN RANGE CLK BS
xfront VDDA VSSA INP INN VREFP VREFN RANGE o2p o2n dp dn dp dn frontend

* quantiser, retiming and feedback drive
xclk VDDA VSSA CLK ck ckr clkgen
xcmp VDDA VSSA o2p o2n ck ckr BS dp dn comparator
cwireck ck VSSA 20f
cwireckr ckr VSSA 20f

.ends dsm

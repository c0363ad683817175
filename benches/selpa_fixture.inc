* The macro with its logic as RTL through d_cosim, for the long converter runs, on the shared
* bench. Each deck adds the sources inp_src, inn_src, clk_src and pd_src.
.include ../spice/selpa_top.spice
.include selpa_board.inc

* MACRO
xdut vinp vinn vrefp vrefn vcm ibias clk pd d5 d4 d3 d2 d1 d0 valid vdda vssa vddd vssd selpa_top

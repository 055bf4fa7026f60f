* Static 16-input OR of the bit errors and the falling-edge error register
.subckt error_tree err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 clk_s rst err_b vddp vss

* OR tree: NOR, NAND, NOR, NAND
* default gate sizes: each stage drives one gate input, and the path has half a cycle to close
xl1_0 err0 err1 o1_0 vddp vss nor2
xl1_1 err2 err3 o1_1 vddp vss nor2
xl1_2 err4 err5 o1_2 vddp vss nor2
xl1_3 err6 err7 o1_3 vddp vss nor2
xl1_4 err8 err9 o1_4 vddp vss nor2
xl1_5 err10 err11 o1_5 vddp vss nor2
xl1_6 err12 err13 o1_6 vddp vss nor2
xl1_7 err14 err15 o1_7 vddp vss nor2
xl2_0 o1_0 o1_1 o2_0 vddp vss nand2
xl2_1 o1_2 o1_3 o2_1 vddp vss nand2
xl2_2 o1_4 o1_5 o2_2 vddp vss nand2
xl2_3 o1_6 o1_7 o2_3 vddp vss nand2
xl3_0 o2_0 o2_1 o3_0 vddp vss nor2
xl3_1 o2_2 o2_3 o3_1 vddp vss nor2
xl4 o3_0 o3_1 any vddp vss nand2

* error register on the falling edge of the slice clock
* minimum clock inverter: it only loads the slice clock with one flip-flop
xckb clk_s ckn vddp vss inv wn=0.2u wp=0.3u
xreg any ckn rst errq err_b vddp vss dffr
.ends error_tree

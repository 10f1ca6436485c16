.. written by span tree-report (make tree-study) from the run folders of span tree;
   edit the generator, not this file

Clock-tree distortion
=====================

The counter block is routed twice with the same flow settings: once with the spx cells in its clock chain and spx clock buffers in its tree, and once as a kit twin whose chain holds the nearest kit cells and whose tree may use kit buffers only. Each clock network is simulated as one ngspice deck per corner, with every cell from its extracted netlist and every clock net from the block's SPEF, driven by an 80 ps ramp on clk. The distortion at a flip-flop is the arrival of the rising clock edge at its clock pin less that of the falling edge, each taken from the input of the clock-tree root. The chain's part, from clk to the root's input, is given apart. OpenSTA's figure comes from the same SPEF and the committed Liberty, with late arrivals.

The figures come from ``make tree-study`` on commit 085b96a.

+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| figure                                  | spx-all typ_1p20V_25C | spx-all slow_1p08V_125C | kit typ_1p20V_25C | kit slow_1p08V_125C |
+=========================================+=======================+=========================+===================+=====================+
| tree cells                              | 3 spx_clkbuf_4        | 3 spx_clkbuf_4          | 5 sg13g2_buf_4    | 5 sg13g2_buf_4      |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| flip-flops                              | 16                    | 16                      | 16                | 16                  |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| rise arrival from the root's input (ps) | 141.8 to 142.7        | 227.1 to 228.2          | 173.0 to 174.6    | 276.9 to 278.8      |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| fall arrival from the root's input (ps) | 144.3 to 145.2        | 227.3 to 228.3          | 146.0 to 147.5    | 230.5 to 232.4      |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| skew of the rising edge (ps)            | 0.91                  | 1.02                    | 1.60              | 1.97                |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| distortion, ngspice, min (ps)           | -2.49                 | -0.18                   | +27.03            | +46.36              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| distortion, ngspice, max (ps)           | -2.49                 | -0.17                   | +27.15            | +46.49              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| distortion, ngspice, mean (ps)          | -2.49                 | -0.17                   | +27.09            | +46.43              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| distortion, OpenSTA, min (ps)           | -5.16                 | -4.33                   | +29.49            | +51.80              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| distortion, OpenSTA, max (ps)           | -5.11                 | -4.29                   | +29.61            | +51.95              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| distortion, OpenSTA, mean (ps)          | -5.13                 | -4.31                   | +29.55            | +51.88              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| chain's part, ngspice (ps)              | -3.54                 | -9.05                   | -11.16            | -21.68              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| chain's part, OpenSTA (ps)              | +0.50                 | -2.07                   | -10.56            | -21.83              |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| sinks more than 0.5 ps from OpenSTA     | 16                    | 16                      | 16                | 16                  |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+
| clock-net power, typical corner (uW)    | 81.0                  | 81.0                    | 105.0             | 105.0               |
+-----------------------------------------+-----------------------+-------------------------+-------------------+---------------------+

Each cell of the clock network adds its own rise-fall difference, from its input pin to its output pin. OpenSTA's arcs come from Liberty tables characterised with straight input ramps, while each cell here is driven by its neighbour's edge through a routed net.

spx-all: tpLH - tpHL of each cell (ps)

============ =========================== ===================== ===================== ======================= =======================
cell         instance                    ngspice typ_1p20V_25C OpenSTA typ_1p20V_25C ngspice slow_1p08V_125C OpenSTA slow_1p08V_125C
============ =========================== ===================== ===================== ======================= =======================
spx_inv_1    chain.chain_0 (chain)       +3.55                 +3.94                 +4.57                   +4.83                  
spx_buf_2    chain.chain_1 (chain)       +4.36                 +2.45                 +8.64                   +5.06                  
spx_clkbuf_4 chain.chain_2 (chain)       -2.34                 -3.73                 -1.27                   -3.43                  
spx_inv_4    chain.chain_3 (chain)       +2.03                 +3.16                 +2.89                   +4.39                  
spx_clkbuf_4 clkbuf_0_chain.clk_out      -0.27                 -1.95                 +1.88                   -0.75                  
spx_clkbuf_4 clkbuf_1_0__f_chain.clk_out -2.21                 -3.22                 -2.04                   -3.59                  
spx_clkbuf_4 clkbuf_1_1__f_chain.clk_out -2.21                 -3.20                 -2.05                   -3.59                  
============ =========================== ===================== ===================== ======================= =======================

kit: tpLH - tpHL of each cell (ps)

============ =========================== ===================== ===================== ======================= =======================
cell         instance                    ngspice typ_1p20V_25C OpenSTA typ_1p20V_25C ngspice slow_1p08V_125C OpenSTA slow_1p08V_125C
============ =========================== ===================== ===================== ======================= =======================
sg13g2_inv_1 chain.chain_0 (chain)       +1.69                 +1.38                 +2.37                   +1.99                  
sg13g2_buf_2 chain.chain_1 (chain)       -0.66                 -1.29                 +0.18                   -0.94                  
sg13g2_buf_4 chain.chain_2 (chain)       +9.57                 +10.64                +17.76                  +19.86                 
sg13g2_inv_4 chain.chain_3 (chain)       -0.57                 +0.14                 -1.37                   -0.94                  
sg13g2_buf_4 clkbuf_0_chain.clk_out      +12.12                +13.37                +21.19                  +23.33                 
sg13g2_buf_4 clkbuf_2_0__f_chain.clk_out +14.90                +16.07                +25.16                  +28.39                 
sg13g2_buf_4 clkbuf_2_1__f_chain.clk_out +15.01                +16.16                +25.28                  +28.51                 
sg13g2_buf_4 clkbuf_2_2__f_chain.clk_out +14.99                +16.16                +25.27                  +28.51                 
sg13g2_buf_4 clkbuf_2_3__f_chain.clk_out +14.92                +16.06                +25.17                  +28.39                 
============ =========================== ===================== ===================== ======================= =======================

In spx-all, the separately assembled deck of the path to count[7]$_SDFFE_PP0P_ (``tests/cases/tree_path.py``) gives -2.490 ps against -2.488 ps at typ_1p20V_25C, -0.166 ps against -0.164 ps at slow_1p08V_125C.

In kit, the separately assembled deck of the path to count[2]$_SDFFE_PP0P_ (``tests/cases/tree_path.py``) gives +27.145 ps against +27.150 ps at typ_1p20V_25C, +46.487 ps against +46.495 ps at slow_1p08V_125C.

# two fingers with sources on the outer columns and the shared drain in
# the middle column; the input pad leaves its poly column toward the
# left source column
@TEMPLATE spx_inv_2
NMOS2 1.5 2.0 wn01
NMOS2 2.5 2.0 wn02
PMOS2 1.5 7.0 wp01
PMOS2 2.5 7.0 wp02
NDCONT_MIPOWERR 1.0 0.0
NDCONT_MIPOWERL 3.0 0.0
PDCONT_MIPOWERR 1.0 9.0
PDCONT_MIPOWERL 3.0 9.0
NDCONTH 2.0 1.0
PDCONTH 2.0 8.0
POLY 1.5 2.5 1.5 6.5
POLY 2.5 2.5 2.5 6.5
POLY 1.5 4.5 2.5 4.5
PLCONTV_OFFSETL 1.5 4.5
PIN1 2.0 1.0 2.0 8.0
PIN1 1.5 4.5 A
PIN1 2.0 4.5 Y
BOUNDARY 0.5 0.0 3.5 9.0
@END

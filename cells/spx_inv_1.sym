# single finger; the input pad leaves its poly column toward the source
# column, which carries no metal in the gate-contact track
@TEMPLATE spx_inv_1
NMOS2 1.5 2.0 wn01
PMOS2 1.5 7.0 wp01
NDCONT_MIPOWERL 1.0 0.0
PDCONT_MIPOWERL 1.0 9.0
NDCONTH 2.0 1.0
PDCONTH 2.0 8.0
POLY 1.5 2.5 1.5 6.5
PLCONTV_OFFSETL 1.5 4.5
PIN1 2.0 1.0 2.0 8.0
PIN1 1.5 4.5 A
PIN1 2.0 4.5 Y
BOUNDARY 0.5 0.0 2.5 9.0
@END

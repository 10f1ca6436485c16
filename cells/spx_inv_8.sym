# eight fingers with sources on the odd columns; the drains rise through
# the channel on the even columns and are joined on the gate-contact
# track, as in spx_inv_4
@TEMPLATE spx_inv_8
NMOS2 1.5 2.0 wn01
NMOS2 2.5 2.0 wn02
NMOS2 3.5 2.0 wn03
NMOS2 4.5 2.0 wn04
NMOS2 5.5 2.0 wn05
NMOS2 6.5 2.0 wn06
NMOS2 7.5 2.0 wn07
NMOS2 8.5 2.0 wn08
PMOS2 1.5 7.0 wp01
PMOS2 2.5 7.0 wp02
PMOS2 3.5 7.0 wp03
PMOS2 4.5 7.0 wp04
PMOS2 5.5 7.0 wp05
PMOS2 6.5 7.0 wp06
PMOS2 7.5 7.0 wp07
PMOS2 8.5 7.0 wp08
NDCONT_MIPOWERR 1.0 0.0
NDCONT_MIPOWERL 3.0 0.0
NDCONT_MIPOWERL 5.0 0.0
NDCONT_MIPOWERL 7.0 0.0
NDCONT_MIPOWERL 9.0 0.0
PDCONT_MIPOWERR 1.0 9.0
PDCONT_MIPOWERL 3.0 9.0
PDCONT_MIPOWERL 5.0 9.0
PDCONT_MIPOWERL 7.0 9.0
PDCONT_MIPOWERL 9.0 9.0
NDCONTH 2.0 1.0
NDCONTH 4.0 1.0
NDCONTH 6.0 1.0
NDCONTH 8.0 1.0
PDCONTH 2.0 8.0
PDCONTH 4.0 8.0
PDCONTH 6.0 8.0
PDCONTH 8.0 8.0
POLY 1.5 2.5 1.5 6.5
POLY 2.5 2.5 2.5 6.5
POLY 3.5 2.5 3.5 6.5
POLY 4.5 2.5 4.5 6.5
POLY 5.5 2.5 5.5 6.5
POLY 6.5 2.5 6.5 6.5
POLY 7.5 2.5 7.5 6.5
POLY 8.5 2.5 8.5 6.5
POLY 1.5 4.5 8.5 4.5
PLCONTV_OFFSETL 1.5 4.5
M1 2.0 4.5 8.0 4.5
PIN1 2.0 1.0 2.0 8.0
PIN1 4.0 1.0 4.0 8.0
PIN1 6.0 1.0 6.0 8.0
PIN1 8.0 1.0 8.0 8.0
PIN1 1.5 4.5 A
PIN1 8.0 4.5 Y
BOUNDARY 0.5 0.0 9.5 9.0
@END

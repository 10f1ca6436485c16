# sixteen fingers with sources on the odd columns; the drains rise
# through the channel on the even columns and are joined on the
# gate-contact track, as in spx_inv_4
@TEMPLATE spx_inv_16
NMOS2 1.5 2.0 wn01
NMOS2 2.5 2.0 wn02
NMOS2 3.5 2.0 wn03
NMOS2 4.5 2.0 wn04
NMOS2 5.5 2.0 wn05
NMOS2 6.5 2.0 wn06
NMOS2 7.5 2.0 wn07
NMOS2 8.5 2.0 wn08
NMOS2 9.5 2.0 wn09
NMOS2 10.5 2.0 wn10
NMOS2 11.5 2.0 wn11
NMOS2 12.5 2.0 wn12
NMOS2 13.5 2.0 wn13
NMOS2 14.5 2.0 wn14
NMOS2 15.5 2.0 wn15
NMOS2 16.5 2.0 wn16
PMOS2 1.5 7.0 wp01
PMOS2 2.5 7.0 wp02
PMOS2 3.5 7.0 wp03
PMOS2 4.5 7.0 wp04
PMOS2 5.5 7.0 wp05
PMOS2 6.5 7.0 wp06
PMOS2 7.5 7.0 wp07
PMOS2 8.5 7.0 wp08
PMOS2 9.5 7.0 wp09
PMOS2 10.5 7.0 wp10
PMOS2 11.5 7.0 wp11
PMOS2 12.5 7.0 wp12
PMOS2 13.5 7.0 wp13
PMOS2 14.5 7.0 wp14
PMOS2 15.5 7.0 wp15
PMOS2 16.5 7.0 wp16
NDCONT_MIPOWERR 1.0 0.0
NDCONT_MIPOWERL 3.0 0.0
NDCONT_MIPOWERL 5.0 0.0
NDCONT_MIPOWERL 7.0 0.0
NDCONT_MIPOWERL 9.0 0.0
NDCONT_MIPOWERL 11.0 0.0
NDCONT_MIPOWERL 13.0 0.0
NDCONT_MIPOWERL 15.0 0.0
NDCONT_MIPOWERL 17.0 0.0
PDCONT_MIPOWERR 1.0 9.0
PDCONT_MIPOWERL 3.0 9.0
PDCONT_MIPOWERL 5.0 9.0
PDCONT_MIPOWERL 7.0 9.0
PDCONT_MIPOWERL 9.0 9.0
PDCONT_MIPOWERL 11.0 9.0
PDCONT_MIPOWERL 13.0 9.0
PDCONT_MIPOWERL 15.0 9.0
PDCONT_MIPOWERL 17.0 9.0
NDCONTH 2.0 1.0
NDCONTH 4.0 1.0
NDCONTH 6.0 1.0
NDCONTH 8.0 1.0
NDCONTH 10.0 1.0
NDCONTH 12.0 1.0
NDCONTH 14.0 1.0
NDCONTH 16.0 1.0
PDCONTH 2.0 8.0
PDCONTH 4.0 8.0
PDCONTH 6.0 8.0
PDCONTH 8.0 8.0
PDCONTH 10.0 8.0
PDCONTH 12.0 8.0
PDCONTH 14.0 8.0
PDCONTH 16.0 8.0
POLY 1.5 2.5 1.5 6.5
POLY 2.5 2.5 2.5 6.5
POLY 3.5 2.5 3.5 6.5
POLY 4.5 2.5 4.5 6.5
POLY 5.5 2.5 5.5 6.5
POLY 6.5 2.5 6.5 6.5
POLY 7.5 2.5 7.5 6.5
POLY 8.5 2.5 8.5 6.5
POLY 9.5 2.5 9.5 6.5
POLY 10.5 2.5 10.5 6.5
POLY 11.5 2.5 11.5 6.5
POLY 12.5 2.5 12.5 6.5
POLY 13.5 2.5 13.5 6.5
POLY 14.5 2.5 14.5 6.5
POLY 15.5 2.5 15.5 6.5
POLY 16.5 2.5 16.5 6.5
POLY 1.5 4.5 16.5 4.5
PLCONTV_OFFSETL 1.5 4.5
M1 2.0 4.5 16.0 4.5
PIN1 2.0 1.0 2.0 8.0
PIN1 4.0 1.0 4.0 8.0
PIN1 6.0 1.0 6.0 8.0
PIN1 8.0 1.0 8.0 8.0
PIN1 10.0 1.0 10.0 8.0
PIN1 12.0 1.0 12.0 8.0
PIN1 14.0 1.0 14.0 8.0
PIN1 16.0 1.0 16.0 8.0
PIN1 1.5 4.5 A
PIN1 16.0 4.5 Y
BOUNDARY 0.5 0.0 17.5 9.0
@END

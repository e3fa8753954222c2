.subckt prop_amp vip vin vop von cmc hcm vcm nbias ncas pbias pcas en enb hold holdb rst rstb vdd vddr vss
xfc vip vin vop von cmc ngp ngn pgp pgn xnp xnn fp fn nbias pbias vcm en enb rst rstb start vdd vss prop_fc
xbn xnp xnn ngp ngn vbn hgn hmn htn pbias en enb hold holdb start vdd vss boost_n
xbp fp fn pgp pgn vbp hgp hmp htp nbias en enb hold holdb start vdd vss boost_p
xrep vcm nbias ncas pbias pcas vbn vbp hgn hgp hcm hmn hmp htn htp start vddr vss replica
.ends prop_amp

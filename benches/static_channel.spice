* the channel's analog path with its phases held static, for .ac and .noise.
* the phase ports set sampling or hold. a bench breaks the loops at opamp_inp, opamp_inn
* and cmfb_ota, and reaches the array's output pins apart from the opamp's at arrayp, arrayn

.subckt duragc_static vdd vss vinp vinn voutp voutn vcm ibias p1 p1b p1e p1eb p2 p2b sel
+ sump sumn busp busn opamp_inp opamp_inn vcmfb cmfb_ota ibn arrayp arrayn
xswp vdd vss p1 p1b vinp busp duragc_bootsw
xswn vdd vss p1 p1b vinn busn duragc_bootsw
xarray vdd vss busp busn sump sumn arrayp arrayn vcm sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ p1 p1b p1e p1eb p2 p2b duragc_array
xota vdd vss opamp_inp opamp_inn voutp voutn cmfb_ota ibn ibcas duragc_ota
xcmfb vdd vss voutp voutn vcm vcmfb ibn p1 p1b p2 p2b duragc_cmfb
xbias vdd vss ibias ibn ibcas duragc_bias
.ends duragc_static

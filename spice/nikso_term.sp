.subckt nikso_term PADP PADN CT VSS
R1 PADP CT {50*rscale}
R2 PADN CT {50*rscale}
C1 CT VSS {2p*cscale}
.ends nikso_term

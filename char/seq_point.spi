@alter@
reset
tran @tstep@n @tstop@n
write @raw@ @vectors@ i(VPWR)

* short form of the CFDDA benches, which sign-off runs
.param full_form=0

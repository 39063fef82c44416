* full form of the CFDDA benches (make benches-full)
.param full_form=1

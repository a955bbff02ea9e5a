pump bench without its hold switch
xjoin out join meter 0 sg13_hv_nmos w=200u l=0.45u ng=20 m=1
.end

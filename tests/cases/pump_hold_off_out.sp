pump bench with its hold switch off OUT
xjoin out join meter 0 sg13_hv_nmos w=200u l=0.45u ng=20 m=1
xhold idle release hold_src 0 sg13_hv_nmos w=20u l=0.45u ng=2
.end

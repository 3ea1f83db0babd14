* voltages: a settle bench reduced to its instances of the four cells
.include cells.spice
vavdd avdd 0 1.2
xsampler vip vin top_p top_n lowtop_p lowtop_n vcm trk avdd 0 sampler
xcdac top_p top_n lowtop_p 0 cdac
xdacsw conv bot_p avdd 0 dacsw
xcomparator top_p top_n avdd 0 comparator
.control
tran 0.01n 330n
set filetype=ascii
write settle.raw
.endc
.end

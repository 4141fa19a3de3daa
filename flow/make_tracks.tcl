# Routing tracks of sspll_ctrl's floorplan (MAKE_TRACKS, read by the stock floorplan step).
# The platform's own make_tracks.tcl puts 0.48 x 0.48 on Metal1 and Metal3 and 3.48 in x on Metal5,
# off the cells' grid (CoreSite is 0.48 wide, rows are 3.78 = 9 x 0.42 high): here Metal1 to Metal5
# get 0.48 in x (the site width) and 0.42 in y (a ninth of the row), as `signoff help closing` gives
# for ihp-sg13g2; the top metals, which only the power grid uses, keep the platform's tracks.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

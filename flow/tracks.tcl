# Metal1 to Metal5 on the cells' own grid (0.48 um sites, 3.78 um rows of nine 0.42 um tracks)
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# the top metals carry no signals, so their LEF pitches serve
make_tracks TopMetal1
make_tracks TopMetal2

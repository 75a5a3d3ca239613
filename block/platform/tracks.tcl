# ----------------------------------------------------------------------------
# tracks.tcl   routing tracks of the unitmab platform
# ----------------------------------------------------------------------------

# li1 and met1 on the vertical tracks and the row tracks
make_tracks li1  -x_offset @x_offset@ -x_pitch @x_pitch@ -y_offset @y_offset@ -y_pitch @y_pitch@
make_tracks met1 -x_offset @x_offset@ -x_pitch @x_pitch@ -y_offset @y_offset@ -y_pitch @y_pitch@

# upper layers on the kit's grid
make_tracks met2 -x_offset @met2_offset@ -x_pitch @met2_pitch@ -y_offset @met2_offset@ -y_pitch @met2_pitch@
make_tracks met3 -x_offset @met3_offset@ -x_pitch @met3_pitch@ -y_offset @met3_offset@ -y_pitch @met3_pitch@
make_tracks met4 -x_offset @met4_offset@ -x_pitch @met4_pitch@ -y_offset @met4_offset@ -y_pitch @met4_pitch@
make_tracks met5 -x_offset @met5_offset@ -x_pitch @met5_pitch@ -y_offset @met5_offset@ -y_pitch @met5_pitch@

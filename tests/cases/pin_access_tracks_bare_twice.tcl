# Track file case of tests/pin_access.test
make_tracks li1  -x_offset 0.240 -x_pitch 0.480 -y_offset 0.240 -y_pitch 0.480
make_tracks met1
make_tracks met2 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.240 -y_pitch 0.480
make_tracks met1 -x_offset 0.185 -x_pitch 0.370 -y_offset 0.185 -y_pitch 0.370

# toolong_1, whose PMOS gate is longer than its frame

wo::template dense7 -sites 4
wo::device nmos -w 0.5 -x 0.51
wo::device pmos -w 0.5 -l 5 -x 1.0

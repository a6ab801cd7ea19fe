[sizes]
pair_fingers = 44
pair_finger_um = 14,5
pair_length_um = 0.5
pair_width_um = 638.0

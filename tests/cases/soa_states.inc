* the 16 phase states of the top amplitude code of the rounded state table
compose state_sign_i values 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0
compose state_code_i values 127 117 90 49 0 49 90 117 127 117 90 49 0 49 90 117
compose state_sign_q values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
compose state_code_q values 0 49 90 117 127 117 90 49 0 49 90 117 127 117 90 49

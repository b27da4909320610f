* the 16 phase states of the lowest amplitude code of the rounded state table
compose state_sign_i values 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0
compose state_code_i values 4 4 3 2 0 2 3 4 4 4 3 2 0 2 3 4
compose state_sign_q values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
compose state_code_q values 0 2 3 4 4 4 3 2 0 2 3 4 4 4 3 2

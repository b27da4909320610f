* control sources of the state in state_index
alter vsi = logic * state_sign_i[state_index]
alter vsq = logic * state_sign_q[state_index]
let code = state_code_i[state_index]
alter vdi6 = logic * (floor(code / 64) - 2 * floor(code / 128))
alter vdi5 = logic * (floor(code / 32) - 2 * floor(code / 64))
alter vdi4 = logic * (floor(code / 16) - 2 * floor(code / 32))
alter vdi3 = logic * (floor(code / 8) - 2 * floor(code / 16))
alter vdi2 = logic * (floor(code / 4) - 2 * floor(code / 8))
alter vdi1 = logic * (floor(code / 2) - 2 * floor(code / 4))
alter vdi0 = logic * (code - 2 * floor(code / 2))
let code = state_code_q[state_index]
alter vdq6 = logic * (floor(code / 64) - 2 * floor(code / 128))
alter vdq5 = logic * (floor(code / 32) - 2 * floor(code / 64))
alter vdq4 = logic * (floor(code / 16) - 2 * floor(code / 32))
alter vdq3 = logic * (floor(code / 8) - 2 * floor(code / 16))
alter vdq2 = logic * (floor(code / 4) - 2 * floor(code / 8))
alter vdq1 = logic * (floor(code / 2) - 2 * floor(code / 4))
alter vdq0 = logic * (code - 2 * floor(code / 2))

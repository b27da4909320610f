* I DAC bits of the code in the vector code, at the 1.2 V logic level of ac_fixture.inc
alter vdi6 = logic * (floor(code / 64) - 2 * floor(code / 128))
alter vdi5 = logic * (floor(code / 32) - 2 * floor(code / 64))
alter vdi4 = logic * (floor(code / 16) - 2 * floor(code / 32))
alter vdi3 = logic * (floor(code / 8) - 2 * floor(code / 16))
alter vdi2 = logic * (floor(code / 4) - 2 * floor(code / 8))
alter vdi1 = logic * (floor(code / 2) - 2 * floor(code / 4))
alter vdi0 = logic * (code - 2 * floor(code / 2))

* STATIC CODE AND SELECTION
.func bit(word, n) {floor(word/2**n) - 2*floor(word/2**(n+1))}
.param code=8 sel=0
vcode3 code3_in 0 {vccd*bit(code, 3)}
vcode2 code2_in 0 {vccd*bit(code, 2)}
vcode1 code1_in 0 {vccd*bit(code, 1)}
vcode0 code0_in 0 {vccd*bit(code, 0)}
vsel2 sel2_in 0 {vccd*bit(sel, 2)}
vsel1 sel1_in 0 {vccd*bit(sel, 1)}
vsel0 sel0_in 0 {vccd*bit(sel, 0)}

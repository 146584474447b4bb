* CODE PINS FROM THE VECTOR code
* Included inside a control block: alter moves the pin sources and keeps the parsed circuit and its
* mismatch sample. An included line holds no dollar sign, which could be read as a comment.
let vio = @vbench[dc]
alter vcode0 dc = vio * (code - 2 * floor(code / 2))
alter vcode1 dc = vio * (floor(code / 2) - 2 * floor(code / 4))
alter vcode2 dc = vio * (floor(code / 4) - 2 * floor(code / 8))
alter vcode3 dc = vio * (floor(code / 8) - 2 * floor(code / 16))
alter vcode4 dc = vio * (floor(code / 16) - 2 * floor(code / 32))
alter vcode5 dc = vio * (floor(code / 32) - 2 * floor(code / 64))

# not TOML at all: an unclosed table header and bare words
[[cell]
name = INV_1 drawn by the own generator

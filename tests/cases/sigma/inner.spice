* inner
R2 b 0 2k

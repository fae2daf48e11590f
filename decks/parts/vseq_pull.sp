Rpull nload npull ${rpull}
Vpull npull 0 0

Rpull_${name} ${node} npull_${name} ${rpull}
Vpull_${name} npull_${name} 0 0

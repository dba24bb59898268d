kind comb

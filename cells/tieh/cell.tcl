kind tie

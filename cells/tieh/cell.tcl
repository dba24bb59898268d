kind tie
function HI {1}

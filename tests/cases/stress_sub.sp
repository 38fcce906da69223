* stress reader case, included part
.subckt wrap y g top bot
XIN y g top bot cell
.ends wrap

# .gitignore without *.def: routed results could be committed.
level 1
check gitignore
input .gitignore
map x {{*.def
} {}}
expect {FAIL .gitignore does not hide \*.def}

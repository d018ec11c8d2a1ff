Inline test deck
.include $ROOT/tests/cases/model/deck_child.inc
vtop a 0 1
.control
echo "root is $ROOT"
.endc
.end

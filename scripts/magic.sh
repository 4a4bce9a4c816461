#!/bin/sh
# Magic in batch with the kit's technology
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$@"

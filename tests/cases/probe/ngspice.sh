#!/bin/sh
echo "$*" >> '@CALLS@'
if [ "$1" = -v ]; then
    echo '@VERSION@'
    exit 0
fi
mode='@MODE@'
if [ "$mode" = exits ]; then
    exit 3
fi
if [ "$mode" = turn ] && [ -e '@CALLS@.first' ]; then
    exec '@NGSPICE@' "$@"
fi
: > '@CALLS@.first'
# The first echo is answered as ngspice would. Every later one is answered out of turn,
# with the first one's text before its own, so that a reader which missed the stale
# sentinel would go on to a probe with no results instead of waiting for ever.
first=''
while IFS= read -r line; do
    case "$line" in
        quit)
            exit 0 ;;
        'tran '*)
            if [ "$mode" = tran ]; then
                exit 5
            fi ;;
        'echo '*)
            text=${line#echo }
            if [ -z "$first" ]; then
                first=$text
            else
                echo "$first"
            fi
            echo "$text" ;;
    esac
done
exit 0

‰PNG

%%% not a deck
@@@ 0xdeadbeef ;;
.end

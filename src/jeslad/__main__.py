from jeslad.cli import main

raise SystemExit(main())

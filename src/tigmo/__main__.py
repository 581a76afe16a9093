from tigmo.cli import main

raise SystemExit(main())

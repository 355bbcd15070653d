#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq.simulation import bias_bench  # noqa: E402

sys.exit(bias_bench.main())

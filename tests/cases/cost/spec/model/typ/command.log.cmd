/usr/bin/python3 model/compare.py

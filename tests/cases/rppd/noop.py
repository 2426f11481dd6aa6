# stands in for layout/devices/extblock.py: runs, succeeds and adds nothing
import pya

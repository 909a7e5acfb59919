# duo: an example parent cell of the tests of tools/points.py.
package require sicmatch
sic::parent -name duo -place {{pa 0 0 N}} -pins {} -shapes {} -labels {}

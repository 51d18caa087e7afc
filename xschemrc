# xschem start-up for this project: the project's transistor symbols sit beside the cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells

.control
* CODE SEARCH ON THE RING OF THE SUM FIXTURE
* Searches target on pa from the codes near 4.5 GHz and leaves the nearer code in the variable code.
set targets = ( $target )
set search_node = pa
set search_start = ( 4 27 50 )
set search_lead = 2e-9
.endc
.include benches/code_search.sp
.control
set code = $nearest
.endc
